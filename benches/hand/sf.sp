ueno_vref operating point at sf, -40 C, 1.4 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.param vdd=1.4
.temp -40
.include body.sp
.end
