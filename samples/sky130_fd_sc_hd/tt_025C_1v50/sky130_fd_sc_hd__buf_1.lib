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
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__buf";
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
            capacitance : 0.0021564167;
            rise_capacitance : 0.0021558251;
            fall_capacitance : 0.0021570084;
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(A)";
            max_capacitance : 0.1300150000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values("0.1021390000, 0.1089773811, 0.1231830000, 0.1526660000, 0.2196480000, 0.3771569783, 0.8024050000", \
                        "0.1096556364, 0.1163901661, 0.1304700398, 0.1597072161, 0.2259713963, 0.3891297151, 0.8086568784", \
                        "0.1226030000, 0.1293993611, 0.1436120000, 0.1731140000, 0.2400890000, 0.4051742172, 0.8229180000", \
                        "0.1589530000, 0.1657790382, 0.1799240000, 0.2095110000, 0.2765800000, 0.4408991487, 0.8595400000", \
                        "0.2433910000, 0.2502939193, 0.2647280000, 0.2945810000, 0.3618510000, 0.5281130029, 0.9450940000", \
                        "0.3988084644, 0.4075964743, 0.4252685983, 0.4583725762, 0.5284834448, 0.6946012790, 1.1215019205", \
                        "0.6735540000, 0.6856444255, 0.7085850000, 0.7483510000, 0.8225910000, 0.9912339364, 1.4091100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values("0.0755961000, 0.0870720364, 0.1156190000, 0.1841610000, 0.3547270000, 0.7844766249, 1.8701000000", \
                        "0.0820285817, 0.0935885653, 0.1218607134, 0.1908220075, 0.3604222295, 0.7912371813, 1.8917404310", \
                        "0.0942423000, 0.1058791373, 0.1339430000, 0.2027570000, 0.3737050000, 0.8065233901, 1.8891700000", \
                        "0.1233910000, 0.1351175169, 0.1628430000, 0.2317320000, 0.4030900000, 0.8291025284, 1.9189900000", \
                        "0.1726750000, 0.1843056721, 0.2125260000, 0.2815780000, 0.4530540000, 0.8863746751, 1.9696100000", \
                        "0.2493543329, 0.2601081490, 0.2878998847, 0.3557578054, 0.5329135799, 0.9675665043, 2.0850914457", \
                        "0.3614640000, 0.3762968563, 0.4063950000, 0.4752440000, 0.6465710000, 1.0866879320, 2.1645700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values("0.0222946000, 0.0278393300, 0.0409904000, 0.0732739000, 0.1570010000, 0.3757528572, 0.9294310000", \
                        "0.0222330059, 0.0278443001, 0.0409793856, 0.0732905465, 0.1570649320, 0.3758774082, 0.9300171071", \
                        "0.0223190000, 0.0278615509, 0.0410166000, 0.0732863000, 0.1570070000, 0.3758708894, 0.9294330000", \
                        "0.0224210000, 0.0280125763, 0.0411104000, 0.0733209000, 0.1570190000, 0.3760285016, 0.9294420000", \
                        "0.0239646000, 0.0292162808, 0.0419603000, 0.0737267000, 0.1571170000, 0.3759969882, 0.9294920000", \
                        "0.0339983520, 0.0395797861, 0.0516131861, 0.0817394071, 0.1629138911, 0.3781235903, 0.9293844208", \
                        "0.0527266000, 0.0580529415, 0.0709011000, 0.0981003000, 0.1715430000, 0.3860605063, 0.9317120000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values("0.0349035000, 0.0494405357, 0.0867651000, 0.1812710000, 0.4201530000, 1.0236686826, 2.5484100000", \
                        "0.0349498876, 0.0493643917, 0.0867765382, 0.1812583167, 0.4202337863, 1.0235447180, 2.5489378514", \
                        "0.0349265000, 0.0493036392, 0.0867697000, 0.1812740000, 0.4201570000, 1.0239321644, 2.5484100000", \
                        "0.0351864000, 0.0493350677, 0.0867972000, 0.1812750000, 0.4201570000, 1.0236364402, 2.5484100000", \
                        "0.0372518000, 0.0511394073, 0.0881151000, 0.1818530000, 0.4201590000, 1.0237730404, 2.5484300000", \
                        "0.0421232326, 0.0548744191, 0.0897030641, 0.1837117609, 0.4224422269, 1.0243978995, 2.5481777278", \
                        "0.0569133000, 0.0659304835, 0.0979146000, 0.1858370000, 0.4226710000, 1.0267833673, 2.5489100000");
                }
            }
        }
    }
}
