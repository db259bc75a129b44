* Modulator cells above the leaf blocks
.include $ROOT/spice/palisade.sp
.include $ROOT/spice/palisade_core.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/injection.sp
.include $ROOT/spice/flash.sp

