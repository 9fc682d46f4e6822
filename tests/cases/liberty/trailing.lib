library (diffvoter_typ_1p20V_25C) {
  time_unit : "1ns";
}
cell (dv_inv_1) { area : 9.6768; }
