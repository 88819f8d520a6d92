* run at ss, 1.08 V, 125 C, res wcs, cap wcs, hbt wcs
.temp 125
.param vdd=1.08
.param code=CODE
.param vcm=VCM
.include cells.spice
