* ==============================================================================
* standin_header.spice    Header for the stand-in in place of the kit
* ==============================================================================

.option seed=1 method=trap reltol=1e-4
.param vdd=1.2
