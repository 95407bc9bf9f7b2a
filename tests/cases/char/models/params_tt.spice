* params_tt.spice : parameters only, so a section includes it whole
.option scale=1.0u
.param nokit_vth=0.4
+ nokit_tox=4e-9
