/* stand-in for the kit's typical Liberty: the cells of trim_reg_gates.v with the kit's leakage */
library (sg13g2_stdcell_typ_1p20V_25C) {
  leakage_power_unit : "1pW";
  default_cell_leakage_power : 0;
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 510.517;
    leakage_power () {
      value : 444.566;
      when : "!CLK&!D&!RESET_B&!Q";
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 567.01;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 63.0032;
    leakage_power () {
      value : 48.6291;
      when : "!A";
    }
  }
  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_leakage_power : 58.0661;
  }
  cell (sg13g2_tielo) {
    area : 7.2576;
    cell_leakage_power : 57.848;
  }
}
