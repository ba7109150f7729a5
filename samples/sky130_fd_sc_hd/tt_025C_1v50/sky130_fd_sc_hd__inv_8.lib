library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x7 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1260 transients in 1 model loads); ngspice-45 : Circuit level simulation program";
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_operating_conditions : "tt_025C_1v50";
    nom_voltage : 1.5000000000;
    nom_temperature : 25.0000000000;
    operating_conditions ("tt_025C_1v50") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.5000000000);
    voltage_map("LOWLVPWR", 1.5000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.5000000000);
    voltage_map("VPWR", 1.5000000000);
    voltage_map("VPWRIN", 1.5000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.2608000000;
        cell_footprint : "sky130_fd_sc_hd__inv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0183509120;
            rise_capacitance : 0.0183525846;
            fall_capacitance : 0.0183492393;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A)";
            max_capacitance : 0.7643681453;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0136509611, 0.0144333937, 0.0170968282, 0.0259085766, 0.0562210636, 0.1637998071, 0.5475121427", \
                        "0.0193438894, 0.0202363295, 0.0228919959, 0.0316606231, 0.0620611136, 0.1696611386, 0.5534660849", \
                        "0.0285216342, 0.0298848426, 0.0340520323, 0.0452205939, 0.0757501867, 0.1832773605, 0.5670627073", \
                        "0.0422622629, 0.0446081381, 0.0517830245, 0.0695638926, 0.1070714289, 0.2149482966, 0.5985283694", \
                        "0.0609773467, 0.0648323848, 0.0766770226, 0.1066816421, 0.1675588548, 0.2881637230, 0.6733613623", \
                        "0.0832250802, 0.0902179188, 0.1111587423, 0.1619140021, 0.2630745809, 0.4439946991, 0.8495521877", \
                        "0.0883503943, 0.1015101398, 0.1407054276, 0.2338067281, 0.4094653412, 0.7106283256, 1.2402282265");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0264295842, 0.0285934576, 0.0359412355, 0.0600994974, 0.1418908659, 0.4302618035, 1.4582922134", \
                        "0.0326647044, 0.0347240051, 0.0418629086, 0.0659903261, 0.1482919294, 0.4370802692, 1.4652742651", \
                        "0.0489175464, 0.0509104070, 0.0575221735, 0.0811027405, 0.1635581630, 0.4529001575, 1.4814220563", \
                        "0.0812518288, 0.0842376407, 0.0928896365, 0.1185357527, 0.2000213972, 0.4897260357, 1.5187324981", \
                        "0.1371868481, 0.1425414730, 0.1588868092, 0.1984884866, 0.2870210142, 0.5755415312, 1.6049389720", \
                        "0.2367526753, 0.2462033648, 0.2745798079, 0.3437336517, 0.4777543733, 0.7753234504, 1.8061629723", \
                        "0.4109926616, 0.4281268089, 0.4794125081, 0.6027427015, 0.8387709931, 1.2386128901, 2.2868972440");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0060820603, 0.0069430649, 0.0100789337, 0.0212605957, 0.0611499775, 0.2036392322, 0.7125087560", \
                        "0.0070803402, 0.0077472883, 0.0103708644, 0.0210444036, 0.0611563923, 0.2035736750, 0.7123159991", \
                        "0.0115303010, 0.0122993040, 0.0149105506, 0.0240942940, 0.0612391728, 0.2036372178, 0.7122151308", \
                        "0.0209544884, 0.0222540608, 0.0262225958, 0.0362090803, 0.0666377395, 0.2038425856, 0.7113640243", \
                        "0.0391772469, 0.0412336887, 0.0474786614, 0.0636390548, 0.0969055081, 0.2099168216, 0.7093689360", \
                        "0.0763946508, 0.0796980438, 0.0895433577, 0.1139183498, 0.1668510498, 0.2702374907, 0.7166614591", \
                        "0.1525322199, 0.1583757624, 0.1752167687, 0.2141702693, 0.2928070513, 0.4497965742, 0.8225793517");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0172792177, 0.0197718149, 0.0286776387, 0.0604783630, 0.1740167299, 0.5792809675, 2.0262250987", \
                        "0.0170864819, 0.0196158181, 0.0286736052, 0.0604857875, 0.1740201404, 0.5792785793, 2.0262973417", \
                        "0.0189109942, 0.0210147376, 0.0289125552, 0.0604361000, 0.1740246835, 0.5793015940, 2.0263055830", \
                        "0.0294276744, 0.0311645866, 0.0374078632, 0.0630978462, 0.1739677950, 0.5793330528, 2.0263187929", \
                        "0.0544197986, 0.0574171050, 0.0658930741, 0.0875287943, 0.1785972135, 0.5794085869, 2.0257715764", \
                        "0.1011782921, 0.1058315862, 0.1199365045, 0.1555160587, 0.2295845337, 0.5829686329, 2.0224506329", \
                        "0.1940754224, 0.2020515644, 0.2255210793, 0.2815082128, 0.3951569271, 0.6645288406, 2.0229047403");
                }
            }
        }
    }
}
