* ==============================================================================
* library.spice : a made-up model library for the device model reader
* ==============================================================================
* Section tt is well formed; the others each hold one fault.
.lib tt
.param corner_factor=1
.include params_tt.spice
.include devices.spice
.endl tt

.lib twice
.include devices.spice
.include again.spice
.endl twice

.lib garbled
.include garbled.spice
.endl garbled

.lib open
.include open.spice
.endl open

.lib cut
.include params_tt.spice
