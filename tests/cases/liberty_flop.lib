// Hand-written Liberty: a licence-style leading comment block, a flip-flop,
// a bus, power and leakage groups, a line continuation inside a string.
// Kept on write, byte for byte.
library ("flop") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    nom_process : 1.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("tmpl_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.2");
    }
    power_lut_template ("pwr_2") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 1.5");
    }
    type ("bus2") {
        base_type : "array";
        data_type : "bit";
        bit_width : 2;
        bit_from : 1;
        bit_to : 0;
    }
    cell ("dff") {
        area : 20.0192;
        cell_leakage_power : 0.0123;
        leakage_power () {
            when : "!D&CLK";
            value : 0.011;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0017;
            internal_power () {
                rise_power ("pwr_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.0021, 0.0034");
                }
                fall_power ("pwr_2") {
                    index_1 ("0.01, 1.5");
                    values ("-0.0011, 0.0012");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("tmpl_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.05, 0.12", \
                        "0.21, 0.30");
                }
                fall_constraint ("tmpl_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.08, 0.15", \
                        "0.25, 0.33");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("tmpl_2_2") {
                    values ("0.31, 1.20", \
                        "0.42, 1.38");
                }
                rise_transition ("tmpl_2_2") {
                    values ("0.04, 1.90", \
                        "0.05, 1.91");
                }
                cell_fall ("tmpl_2_2") {
                    values ("0.29, 0.81", \
                        "0.40, 0.97");
                }
                fall_transition ("tmpl_2_2") {
                    values ("0.03, 0.95", \
                        "0.04, 0.96");
                }
            }
        }
    }
    cell ("reg2") {
        area : 40.0;
        bus ("Q") {
            bus_type : "bus2";
            direction : "output";
            pin ("Q[1]") { function : "A"; }
            pin ("Q[0]") { function : "B"; }
        }
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
    }
}
