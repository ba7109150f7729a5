/* Reads in OpenSTA but warns: the timing group names a related pin C that does not exist. */
library (sta_warn) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (inv) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "C"; }
    }
  }
}
