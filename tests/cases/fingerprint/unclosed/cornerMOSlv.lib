* a corner section without its end
.LIB mos_tt
  .param corner_shift = 0
