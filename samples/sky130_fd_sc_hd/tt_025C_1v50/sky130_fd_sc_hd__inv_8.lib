library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs; netlist extracted; sample grid positions (0, 2, 3, 4, 6) x (0, 2, 3, 4, 6) at supplies 1.3, 1.5, 1.7, 1.95 V: 416 transients in 4 model loads; EKV macro-model per arc with a measured correction surface";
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
            capacitance : 0.0183477375;
            rise_capacitance : 0.0183407567;
            fall_capacitance : 0.0183547183;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A)";
            max_capacitance : 1.0354700000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0136592000, 0.0143561516, 0.0170998000, 0.0259074000, 0.0562233000, 0.1630101105, 0.5473720000", \
                        "0.0199194935, 0.0205892699, 0.0231238911, 0.0315782015, 0.0620847594, 0.1691284167, 0.5536219914", \
                        "0.0285270000, 0.0298954216, 0.0342112000, 0.0450804000, 0.0756340000, 0.1825793280, 0.5669490000", \
                        "0.0425520000, 0.0448448392, 0.0519099000, 0.0697645000, 0.1072070000, 0.2139609748, 0.5984450000", \
                        "0.0620624000, 0.0660365772, 0.0780144000, 0.1077920000, 0.1686320000, 0.2886657359, 0.6712130000", \
                        "0.0835359273, 0.0907241112, 0.1122162289, 0.1635323178, 0.2643953059, 0.4479858726, 0.8413798790", \
                        "0.0883881000, 0.1014079271, 0.1407160000, 0.2335850000, 0.4086830000, 0.7073598198, 1.2306200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0264553000, 0.0283680008, 0.0359540000, 0.0601061000, 0.1419020000, 0.4263956357, 1.4581700000", \
                        "0.0329569698, 0.0348826844, 0.0419648875, 0.0659229521, 0.1485425095, 0.4346149302, 1.4660190336", \
                        "0.0485968000, 0.0505209252, 0.0573689000, 0.0811525000, 0.1636830000, 0.4516840466, 1.4813800000", \
                        "0.0812573000, 0.0842135015, 0.0936690000, 0.1181040000, 0.2001690000, 0.4903249733, 1.5187400000", \
                        "0.1380860000, 0.1435875849, 0.1595210000, 0.1993100000, 0.2863790000, 0.5760426890, 1.6050100000", \
                        "0.2380122904, 0.2478678024, 0.2752998217, 0.3432265867, 0.4799831351, 0.7763996983, 1.8060925582", \
                        "0.4111180000, 0.4284756162, 0.4795190000, 0.6024620000, 0.8374080000, 1.2414493956, 2.2666700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0060527100, 0.0069157595, 0.0100362000, 0.0211749000, 0.0609651000, 0.2029312410, 0.7102510000", \
                        "0.0067512729, 0.0073249835, 0.0097925043, 0.0211007940, 0.0609934647, 0.2032346461, 0.7098374550", \
                        "0.0117108000, 0.0125689495, 0.0152726000, 0.0235247000, 0.0609801000, 0.2032119541, 0.7102530000", \
                        "0.0208644000, 0.0222190461, 0.0262157000, 0.0369231000, 0.0665250000, 0.2025073704, 0.7102650000", \
                        "0.0392013000, 0.0412775331, 0.0474330000, 0.0633832000, 0.0988501000, 0.2101395088, 0.7103140000", \
                        "0.0769596452, 0.0801361531, 0.0896723863, 0.1135477004, 0.1652518053, 0.2766810260, 0.7126976795", \
                        "0.1527300000, 0.1587334664, 0.1753310000, 0.2140670000, 0.2923840000, 0.4531621994, 0.8087780000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0172665000, 0.0197487082, 0.0286684000, 0.0604637000, 0.1739550000, 0.5792010745, 2.0256200000", \
                        "0.0172104793, 0.0197200601, 0.0286742585, 0.0604694767, 0.1739709546, 0.5791468782, 2.0257478595", \
                        "0.0182823000, 0.0203974328, 0.0286714000, 0.0604655000, 0.1739590000, 0.5792294103, 2.0256200000", \
                        "0.0301718000, 0.0323404062, 0.0375554000, 0.0627833000, 0.1739590000, 0.5794473914, 2.0256200000", \
                        "0.0540812000, 0.0569257319, 0.0657929000, 0.0887084000, 0.1781810000, 0.5784871890, 2.0256400000", \
                        "0.1013740259, 0.1054431098, 0.1190607488, 0.1542402819, 0.2321571127, 0.5818330970, 2.0256445448", \
                        "0.1944730000, 0.2020368290, 0.2256300000, 0.2812060000, 0.3948380000, 0.6713689077, 2.0256500000");
                }
            }
        }
    }
}
