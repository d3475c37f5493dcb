* Every cell of the analog core, parents and leaves
* The leaves are included too, for configurations in which they are not cells.
.include $ROOT/spice/seicycle_analog.sp
.include $ROOT/spice/seicycle_loop.sp
.include $ROOT/spice/sha.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/subadc.sp
.include $ROOT/spice/clockgen.sp
.include $ROOT/spice/bias_gen.sp
.include $ROOT/spice/sha_core.sp
.include $ROOT/spice/sha_ota.sp
.include $ROOT/spice/mdac_core.sp
.include $ROOT/spice/mdac_ota.sp
.include $ROOT/spice/dac_decode.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/ladder.sp
