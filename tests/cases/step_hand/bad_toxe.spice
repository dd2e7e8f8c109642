* a kit file with a garbled oxide thickness
.model x nmos level=54
+ toxe = {4.1.2e-9*m}
