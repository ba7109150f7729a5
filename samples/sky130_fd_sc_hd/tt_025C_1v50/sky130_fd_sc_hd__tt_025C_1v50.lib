library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x7 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (1260 transients in 1 model loads); ngspice-45 : Circuit level simulation program";
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (2160 transients in 2 model loads); ngspice-45 : Circuit level simulation program";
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
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__nand2";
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
            capacitance : 0.0023843695;
            rise_capacitance : 0.0023834442;
            fall_capacitance : 0.0023852947;
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0023088818;
            rise_capacitance : 0.0023218486;
            fall_capacitance : 0.0022959149;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A) | (!B)";
            max_capacitance : 0.0941224945;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0299114670, 0.0361387401, 0.0521670277, 0.0938667333, 0.2031873358, 0.4908081470, 1.2480472776", \
                        "0.0347617673, 0.0410852810, 0.0572723654, 0.0991535054, 0.2085722867, 0.4962188472, 1.2534868613", \
                        "0.0469167324, 0.0535825243, 0.0698393547, 0.1115864841, 0.2210792750, 0.5088210179, 1.2661296802", \
                        "0.0688836348, 0.0774467231, 0.0973075601, 0.1412338283, 0.2506453003, 0.5380011603, 1.2953529735", \
                        "0.1005669126, 0.1159697370, 0.1469439197, 0.2029401893, 0.3191178784, 0.6059688668, 1.3630057308", \
                        "0.1448466174, 0.1697386208, 0.2197649970, 0.3100593994, 0.4635871595, 0.7620551866, 1.5213518610", \
                        "0.1910665425, 0.2347759804, 0.3209582751, 0.4709668679, 0.7121851372, 1.1191722010, 1.8984063535");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0418933017, 0.0516426809, 0.0762405136, 0.1394516625, 0.3042799927, 0.7373676368, 1.8774439361", \
                        "0.0476310076, 0.0574857382, 0.0824114597, 0.1460859239, 0.3112631802, 0.7444756092, 1.8846166558", \
                        "0.0627585381, 0.0723947902, 0.0973680768, 0.1613531069, 0.3270952312, 0.7606472285, 1.9008776424", \
                        "0.0987559650, 0.1092213963, 0.1338674761, 0.1981525094, 0.3636110408, 0.7978238719, 1.9383188874", \
                        "0.1687462414, 0.1852683293, 0.2165199661, 0.2848915937, 0.4503262564, 0.8837572215, 2.0246927925", \
                        "0.2915383786, 0.3201770947, 0.3766871006, 0.4692271296, 0.6522397112, 1.0831037276, 2.2245765953", \
                        "0.5099637381, 0.5610955796, 0.6601447410, 0.8266933988, 1.0849028919, 1.5475005486, 2.6944015983");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0232176438, 0.0311470438, 0.0519916841, 0.1068322335, 0.2511944666, 0.6313150510, 1.6320969221", \
                        "0.0229939141, 0.0310584380, 0.0520048311, 0.1068525472, 0.2512106728, 0.6313080858, 1.6321132990", \
                        "0.0254757338, 0.0323273219, 0.0521861132, 0.1065096696, 0.2511170656, 0.6313178790, 1.6318846836", \
                        "0.0363032262, 0.0424201348, 0.0588091607, 0.1080426716, 0.2503993380, 0.6311395556, 1.6317845352", \
                        "0.0614366582, 0.0704704413, 0.0883672542, 0.1316148580, 0.2522578422, 0.6301919549, 1.6314753591", \
                        "0.1087922880, 0.1222381437, 0.1503054432, 0.2007379805, 0.3156125338, 0.6296588909, 1.6283232300", \
                        "0.2020151548, 0.2229209562, 0.2646635959, 0.3417276701, 0.4782217327, 0.7673327579, 1.6438094560");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0355203835, 0.0481956096, 0.0815807538, 0.1694893597, 0.4009424834, 1.0103641956, 2.6150859008", \
                        "0.0355578806, 0.0482114895, 0.0815871950, 0.1694900431, 0.4009375246, 1.0103606292, 2.6149140354", \
                        "0.0354015549, 0.0481137690, 0.0815145469, 0.1692694148, 0.4009218945, 1.0103334047, 2.6150016068", \
                        "0.0423730461, 0.0521923960, 0.0826239416, 0.1686498185, 0.4001045869, 1.0103088263, 2.6150874807", \
                        "0.0709936972, 0.0792104509, 0.1024514170, 0.1747870210, 0.3975383500, 1.0101866445, 2.6147300375", \
                        "0.1294276823, 0.1440119921, 0.1701154694, 0.2327017446, 0.4120389997, 1.0085753435, 2.6132336585", \
                        "0.2410507777, 0.2638231635, 0.3091022253, 0.3859865587, 0.5601226455, 1.0273848231, 2.6077850937");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0347605944, 0.0409048286, 0.0568374031, 0.0984679953, 0.2077581636, 0.4953671873, 1.2526067151", \
                        "0.0403078452, 0.0465259262, 0.0625882658, 0.1043550476, 0.2137110288, 0.5013336324, 1.2585838572", \
                        "0.0522942181, 0.0586584892, 0.0748347122, 0.1165956069, 0.2260164858, 0.5137106535, 1.2710113513", \
                        "0.0749948522, 0.0825123475, 0.1006075859, 0.1439241331, 0.2536546646, 0.5411902679, 1.2985416339", \
                        "0.1125938548, 0.1245864876, 0.1499213982, 0.2012523335, 0.3159861243, 0.6042546479, 1.3616567392", \
                        "0.1704318383, 0.1902006246, 0.2313343235, 0.3074181308, 0.4484547027, 0.7464750104, 1.5078079080", \
                        "0.2461510085, 0.2826491464, 0.3555395929, 0.4832173877, 0.6929502011, 1.0659284541, 1.8471851996");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0539598560, 0.0633818239, 0.0877151617, 0.1508920268, 0.3159587704, 0.7493604790, 1.8896854332", \
                        "0.0601941870, 0.0697046307, 0.0941710651, 0.1575053018, 0.3227160899, 0.7561978689, 1.8965537179", \
                        "0.0755471635, 0.0851172978, 0.1097059009, 0.1732299786, 0.3386555776, 0.7722898661, 1.9126936280", \
                        "0.1129776909, 0.1225038023, 0.1468982257, 0.2104994289, 0.3757620382, 0.8096845122, 1.9502086691", \
                        "0.1914098971, 0.2039305990, 0.2319206925, 0.2977338847, 0.4631332356, 0.8961270858, 2.0367668925", \
                        "0.3324909354, 0.3550993032, 0.4026547003, 0.4873857606, 0.6657235277, 1.0962774335, 2.2370611919", \
                        "0.5851252327, 0.6244453135, 0.7070090966, 0.8578317166, 1.1048314436, 1.5612704285, 2.7064981889");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0232200992, 0.0311437463, 0.0519963964, 0.1068562245, 0.2512040582, 0.6311953868, 1.6320942945", \
                        "0.0231680565, 0.0311347866, 0.0519994938, 0.1068583611, 0.2512216658, 0.6312856481, 1.6321698712", \
                        "0.0240329451, 0.0315646597, 0.0520764140, 0.1067242288, 0.2511684520, 0.6312751997, 1.6320723779", \
                        "0.0299728153, 0.0369069458, 0.0554781129, 0.1073642435, 0.2508156277, 0.6311798276, 1.6320106875", \
                        "0.0474473454, 0.0554028036, 0.0737967736, 0.1209073428, 0.2521242251, 0.6306540558, 1.6317394295", \
                        "0.0842502161, 0.0951632538, 0.1187582893, 0.1680671586, 0.2902414290, 0.6317060866, 1.6295074311", \
                        "0.1601840746, 0.1763202710, 0.2099308526, 0.2745033588, 0.4053192738, 0.7169824714, 1.6402854276");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0449173895, 0.0576966745, 0.0912578907, 0.1794373356, 0.4112601003, 1.0210979733, 2.6261320218", \
                        "0.0449242311, 0.0576975247, 0.0912575873, 0.1794371207, 0.4112758266, 1.0211285395, 2.6261996498", \
                        "0.0448178608, 0.0576919163, 0.0912091861, 0.1794054410, 0.4112747364, 1.0211365983, 2.6262752212", \
                        "0.0477691517, 0.0594454634, 0.0915558258, 0.1790802299, 0.4107035125, 1.0211458795, 2.6262857454", \
                        "0.0707291364, 0.0802908912, 0.1057780813, 0.1825153528, 0.4087388849, 1.0209188554, 2.6260873042", \
                        "0.1278882015, 0.1425252850, 0.1686997503, 0.2340837275, 0.4197423414, 1.0193856799, 2.6245417656", \
                        "0.2343321446, 0.2580443811, 0.3052244836, 0.3843885778, 0.5609936043, 1.0363993749, 2.6194001178");
                }
            }
        }
    }
}
