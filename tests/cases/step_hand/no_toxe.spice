* a kit file without oxide thickness
.model x nmos level=54
+ cjs = {0.0012*m}
