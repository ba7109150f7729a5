library ("sky130_fd_sc_hd__tt_025C_1v50") {
    comment : "portcorner 0.1.0: every number from our ngspice runs, written from saved models with no new run; model section tt with netlist extracted, parasitics Magic C-only extraction; grids, thresholds and max_transition from the shipped tt_025C_1v80; sample 6x6 transition x load positions at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C (2160 transients in 2 model loads); ngspice-45 : Circuit level simulation program";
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
