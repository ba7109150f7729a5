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
            capacitance : 0.0023825302;
            rise_capacitance : 0.0023825516;
            fall_capacitance : 0.0023825088;
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0023069613;
            rise_capacitance : 0.0023208923;
            fall_capacitance : 0.0022930304;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(!A) | (!B)";
            max_capacitance : 0.1666360000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0299132000, 0.0363382398, 0.0521699000, 0.0938534000, 0.2031760000, 0.4911206612, 1.2480200000", \
                        "0.0345338949, 0.0408016584, 0.0572525177, 0.0991875625, 0.2086747717, 0.4964852058, 1.2538507495", \
                        "0.0466724000, 0.0530314137, 0.0694589000, 0.1115350000, 0.2210900000, 0.5088324571, 1.2661100000", \
                        "0.0690818000, 0.0782747239, 0.0981211000, 0.1404450000, 0.2502020000, 0.5370976750, 1.2953500000", \
                        "0.1019840000, 0.1167068982, 0.1481560000, 0.2060420000, 0.3177550000, 0.6036720555, 1.3628500000", \
                        "0.1460646727, 0.1705841715, 0.2217404012, 0.3126998288, 0.4726297771, 0.7627883107, 1.5213114229", \
                        "0.1911670000, 0.2341460434, 0.3207600000, 0.4730960000, 0.7214650000, 1.1244076090, 1.8802800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0419112000, 0.0512502834, 0.0762793000, 0.1394320000, 0.3042450000, 0.7373203332, 1.8773700000", \
                        "0.0484806066, 0.0577241135, 0.0825507793, 0.1462150251, 0.3113964509, 0.7446111517, 1.8833891961", \
                        "0.0626452000, 0.0722538445, 0.0973801000, 0.1614460000, 0.3270700000, 0.7607632594, 1.9008900000", \
                        "0.0994802000, 0.1090167810, 0.1336410000, 0.1976480000, 0.3638240000, 0.7972713274, 1.9383700000", \
                        "0.1692910000, 0.1856142423, 0.2186220000, 0.2833540000, 0.4493590000, 0.8837260817, 2.0247900000", \
                        "0.2944587909, 0.3223754167, 0.3775389923, 0.4753422568, 0.6490695494, 1.0835951609, 2.2270816306", \
                        "0.5101130000, 0.5608786482, 0.6597740000, 0.8299380000, 1.0962100000, 1.5484105476, 2.6862100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0232035000, 0.0310037505, 0.0519613000, 0.1067720000, 0.2510390000, 0.6306981863, 1.6310100000", \
                        "0.0228576721, 0.0308098829, 0.0519964668, 0.1067666509, 0.2510957322, 0.6310463431, 1.6313910540", \
                        "0.0248002000, 0.0315232061, 0.0519466000, 0.1067770000, 0.2510490000, 0.6312599607, 1.6310100000", \
                        "0.0368830000, 0.0442709152, 0.0590519000, 0.1077260000, 0.2510470000, 0.6313965376, 1.6310200000", \
                        "0.0613222000, 0.0703966540, 0.0898969000, 0.1305960000, 0.2544080000, 0.6301294243, 1.6310400000", \
                        "0.1076988763, 0.1208111781, 0.1500005530, 0.2072272032, 0.3111975146, 0.6334274938, 1.6291413033", \
                        "0.2021150000, 0.2223468947, 0.2645640000, 0.3425460000, 0.4835330000, 0.7496983333, 1.6385200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0355109000, 0.0480926568, 0.0815652000, 0.1694520000, 0.4008610000, 1.0102020191, 2.6145700000", \
                        "0.0355075882, 0.0480970533, 0.0815666076, 0.1694331825, 0.4008716865, 1.0102185791, 2.6146597332", \
                        "0.0355120000, 0.0480965863, 0.0815674000, 0.1694550000, 0.4008640000, 1.0101809028, 2.6145700000", \
                        "0.0422752000, 0.0521161622, 0.0820861000, 0.1694550000, 0.4008640000, 1.0101098793, 2.6145700000", \
                        "0.0717148000, 0.0808593339, 0.1020130000, 0.1739520000, 0.4008650000, 1.0101726914, 2.6145900000", \
                        "0.1282383033, 0.1418116208, 0.1709338426, 0.2271300253, 0.4156426750, 1.0126117785, 2.6143266779", \
                        "0.2411230000, 0.2635284365, 0.3087090000, 0.3914480000, 0.5398270000, 1.0406884271, 2.6145900000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0347506000, 0.0390919551, 0.0568263000, 0.0984421000, 0.2077300000, 0.4962704791, 1.2525500000", \
                        "0.0398480842, 0.0460137832, 0.0630080252, 0.1039537764, 0.2135580009, 0.5013563076, 1.2588420811", \
                        "0.0520431000, 0.0587686873, 0.0745832000, 0.1165000000, 0.2259800000, 0.5129873053, 1.2709400000", \
                        "0.0750554000, 0.0830366076, 0.1009900000, 0.1433540000, 0.2531160000, 0.5390883075, 1.2983100000", \
                        "0.1138120000, 0.1245162046, 0.1509210000, 0.2027620000, 0.3150440000, 0.5991534217, 1.3610400000", \
                        "0.1701603149, 0.1890863873, 0.2297266220, 0.3053430177, 0.4620429107, 0.7496681321, 1.5071169443", \
                        "0.2462890000, 0.2823691294, 0.3553920000, 0.4856400000, 0.6997080000, 1.0874984973, 1.8353400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0539747000, 0.0608019556, 0.0877483000, 0.1509020000, 0.3159390000, 0.7493930963, 1.8896100000", \
                        "0.0607996660, 0.0694834926, 0.0957435976, 0.1577887019, 0.3229271598, 0.7544050946, 1.8953751900", \
                        "0.0755579000, 0.0845109200, 0.1097790000, 0.1733650000, 0.3387400000, 0.7698496038, 1.9127200000", \
                        "0.1125690000, 0.1218564547, 0.1466220000, 0.2103080000, 0.3759900000, 0.8092170542, 1.9502500000", \
                        "0.1920570000, 0.2043062794, 0.2332970000, 0.2966640000, 0.4623090000, 0.8980843583, 2.0369200000", \
                        "0.3339207764, 0.3529447058, 0.4002877001, 0.4925267368, 0.6619311046, 1.0985681693, 2.2390946332", \
                        "0.5852190000, 0.6247851652, 0.7066450000, 0.8601130000, 1.1139900000, 1.5615139510, 2.6995500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0232052000, 0.0311173983, 0.0519612000, 0.1067720000, 0.2510390000, 0.6312175628, 1.6310100000", \
                        "0.0231615047, 0.0311212950, 0.0519457459, 0.1067924488, 0.2509180859, 0.6307845948, 1.6303949895", \
                        "0.0237246000, 0.0311454725, 0.0519692000, 0.1067770000, 0.2510470000, 0.6308259350, 1.6310100000", \
                        "0.0304187000, 0.0384614832, 0.0555264000, 0.1073390000, 0.2510490000, 0.6305912031, 1.6310100000", \
                        "0.0475617000, 0.0556469933, 0.0745947000, 0.1204620000, 0.2533390000, 0.6301544550, 1.6310500000", \
                        "0.0822563447, 0.0931056419, 0.1213093224, 0.1766031992, 0.2982763540, 0.6159797655, 1.6294992155", \
                        "0.1601490000, 0.1757377866, 0.2098480000, 0.2753860000, 0.4057650000, 0.6817200262, 1.6377600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("5.000000000e-04, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0449062000, 0.0573314479, 0.0912407000, 0.1794080000, 0.4111910000, 1.0208734006, 2.6257500000", \
                        "0.0448868011, 0.0573384359, 0.0912647317, 0.1794282501, 0.4112074669, 1.0209301710, 2.6261513221", \
                        "0.0449076000, 0.0573342665, 0.0912423000, 0.1794110000, 0.4111940000, 1.0206974793, 2.6257500000", \
                        "0.0474602000, 0.0581829717, 0.0912409000, 0.1794110000, 0.4111950000, 1.0207542464, 2.6257500000", \
                        "0.0722508000, 0.0815486259, 0.1056810000, 0.1821920000, 0.4111960000, 1.0207491882, 2.6257700000", \
                        "0.1233696164, 0.1390432806, 0.1713492716, 0.2306009608, 0.4247395172, 1.0260415310, 2.6264672314", \
                        "0.2342330000, 0.2570085031, 0.3048310000, 0.3900330000, 0.5419140000, 1.0524492470, 2.6257700000");
                }
            }
        }
    }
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
