library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1080 transients in 1 model loads); ngspice-45 : Circuit level simulation program";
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
            capacitance : 0.0021573546;
            rise_capacitance : 0.0021562991;
            fall_capacitance : 0.0021584101;
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(A)";
            max_capacitance : 0.0759874919;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values("0.1021197427, 0.1090162794, 0.1231215788, 0.1526449142, 0.2200115929, 0.3853286183, 0.8031526635", \
                        "0.1077980998, 0.1146723030, 0.1287665078, 0.1582889343, 0.2256621817, 0.3909709463, 0.8087481365", \
                        "0.1226244569, 0.1294707250, 0.1435421485, 0.1730690312, 0.2404661853, 0.4057745024, 0.8235619433", \
                        "0.1594774992, 0.1663129753, 0.1803785133, 0.2099091645, 0.2773329742, 0.4426770739, 0.8604890255", \
                        "0.2401837941, 0.2472160341, 0.2617492905, 0.2918796344, 0.3597902687, 0.5252545104, 0.9430653128", \
                        "0.3994493402, 0.4081997974, 0.4251500605, 0.4580316913, 0.5280648710, 0.6936249417, 1.1112293254", \
                        "0.6733938654, 0.6857165255, 0.7084023482, 0.7475668357, 0.8228956088, 0.9906374015, 1.4085897876");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values("0.0755973897, 0.0874061518, 0.1156265446, 0.1842766702, 0.3548616367, 0.7845847187, 1.8701990092", \
                        "0.0812082154, 0.0929557607, 0.1211667289, 0.1899022412, 0.3606071048, 0.7903051404, 1.8758966955", \
                        "0.0945598651, 0.1061639091, 0.1342862827, 0.2031346645, 0.3741592478, 0.8039910856, 1.8896026069", \
                        "0.1227245945, 0.1342741454, 0.1623069911, 0.2311859591, 0.4025819558, 0.8328121859, 1.9185199057", \
                        "0.1718382700, 0.1836033775, 0.2117196817, 0.2805415767, 0.4521914500, 0.8828567351, 1.9687322676", \
                        "0.2473509722, 0.2596275903, 0.2882528466, 0.3574870768, 0.5293057472, 0.9600801281, 2.0463002305", \
                        "0.3613957082, 0.3759983327, 0.4062298568, 0.4760348762, 0.6466653318, 1.0779280093, 2.1644974335");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values("0.0223206649, 0.0278575626, 0.0410280286, 0.0735451787, 0.1572723371, 0.3754062509, 0.9308800952", \
                        "0.0223187049, 0.0278621082, 0.0410441790, 0.0735562642, 0.1572727145, 0.3754124091, 0.9307386692", \
                        "0.0223378835, 0.0278868453, 0.0410648452, 0.0735697883, 0.1573010962, 0.3754100316, 0.9309206823", \
                        "0.0223562340, 0.0279031618, 0.0410592926, 0.0735492128, 0.1572965416, 0.3754140597, 0.9311198167", \
                        "0.0240898562, 0.0294696702, 0.0423263829, 0.0742268032, 0.1573256903, 0.3754108956, 0.9311111411", \
                        "0.0334811645, 0.0386521212, 0.0508701580, 0.0812586054, 0.1612462943, 0.3758330848, 0.9311296568", \
                        "0.0527631076, 0.0586787360, 0.0707866775, 0.0988420201, 0.1725220798, 0.3805938303, 0.9333279587");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values("0.0349062961, 0.0495237243, 0.0867781559, 0.1812706295, 0.4202327049, 1.0238761727, 2.5488718689", \
                        "0.0349131099, 0.0495253868, 0.0867706335, 0.1812625866, 0.4202420272, 1.0239038884, 2.5487888835", \
                        "0.0349244362, 0.0495329610, 0.0867692592, 0.1812554748, 0.4202426746, 1.0238972944, 2.5488430544", \
                        "0.0353384560, 0.0498427423, 0.0869267798, 0.1812635674, 0.4202000977, 1.0238614531, 2.5488539713", \
                        "0.0374049424, 0.0514268906, 0.0878403945, 0.1815464524, 0.4201850949, 1.0238200008, 2.5488330057", \
                        "0.0421592723, 0.0551307628, 0.0903191571, 0.1826794767, 0.4211810646, 1.0239514351, 2.5488583650", \
                        "0.0569336577, 0.0676997276, 0.0983044354, 0.1853270064, 0.4210434863, 1.0257711292, 2.5494737729");
                }
            }
        }
    }
}
