* Case: corner section for the hand-estimate reader tests

.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt
