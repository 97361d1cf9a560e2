* Isolation transformer, bench model

* The primary returns through SEED so that a seed source between SEED and N can hold 30 uV across
* the tank at the operating point with no stored current. A node .ic across the primary would
* instead put a huge current in the inductor.
.subckt transformer P N SEED VSS
lprimary P SEED 45n
rloss P N 850
lsecondary secondary_p secondary_n 45n
kcoupling lprimary lsecondary 0.7
rreceiver secondary_p secondary_n 100k
rreturn secondary_n VSS 1meg
.ends transformer
