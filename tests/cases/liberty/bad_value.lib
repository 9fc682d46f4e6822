library (diffvoter_typ_1p20V_25C) {
  cell (dv_inv_1) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.04");
          values ("0.021, 0.151", "0.056, fast");
        }
      }
    }
  }
}
