/* Hand-written Liberty covering the syntax portcorner.liberty must read:
   comments, optional semicolons, expressions, defines, continuations. */
library (small) {
  define(my_attr, cell, string);
  define_group(my_group, cell) ;
  technology ("cmos") ;
  delay_model : table_lookup
  time_unit : "1ns" ;
  voltage_unit : 1V ;
  capacitive_load_unit(1.0, "pf");
  voltage_map("VPWR", 1.8);
  voltage_map ( "VGND" , 0 ) ;
  nom_voltage : 1.8 ;   // trailing line comment
  nom_temperature : -40.0 ;
  tiny : 1e-05 ;
  big : 2.5E+3 ;
  default_max_transition : 1.8+0.1
  input_voltage (cmos) {
    vil : 0.3 * VDD ;
    vih : VDD * 0.7 ;
    vimax : VDD + 0.5 ;
    vimin : -0.5 ;
  }
  wire_load("Small") {
    fanout_length( 1, 23.27);
    fanout_length( 2, 32.1136)
  }
  lu_table_template (del_2_2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (inv) {
    area : 3.75 ;
    my_attr : "x" ;
    pg_pin (VPWR) { pg_type : primary_power ; voltage_name : "VPWR" ; }
    pin (A) { direction : input ; capacitance : 0.0024 ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_2_2) {
          index_1 ("0.01, 0.5") ;
          index_2 ("0.001, 0.1") ;
          values ("0.02, 0.30", \
                  "0.10, 0.45") ;
        }
        rise_transition (del_2_2) {
          index_1 ("0.01, 0.5") ;
          index_2 ("0.001, 0.1") ;
          values ("0.01, 0.40", \
                  "0.09, 0.50") ;
        }
      }
    }
  }
  cell (buf) {
    area : 5.0 ;
    pin (A) { direction : input ; }
    pin (X) { direction : output ; function : "A" ; }
  }
}
