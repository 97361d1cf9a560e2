# SABLO design tools
