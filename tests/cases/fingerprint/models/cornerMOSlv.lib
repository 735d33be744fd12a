* made-up corner file
.LIB mos_tt
  .param corner_shift = 0
  .include typical.lib
  .LIB devices.lib common
.ENDL mos_tt

.LIB mos_tt_mismatch
  .include mismatch.lib
  .LIB devices.lib common
.ENDL mos_tt_mismatch

.LIB mos_ss
  .INCLUDE 'slow.lib'
  .lib devices.lib common
.ENDL mos_ss

.LIB mos_ff
  .include missing.lib
.ENDL mos_ff

.LIB mos_sf
  .lib devices.lib absent
.ENDL mos_sf

.LIB mos_fs
  .include ../outside.lib
.ENDL mos_fs
