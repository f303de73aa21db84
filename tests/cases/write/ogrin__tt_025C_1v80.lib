library ("ogrin__tt_025C_1v80") {
    technology (cmos);
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    leakage_power_unit : "1nW" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1 ;
    nom_process : 1 ;
    nom_voltage : 1.8 ;
    nom_temperature : 25 ;
    default_operating_conditions : "tt_025C_1v80" ;
    operating_conditions ("tt_025C_1v80") {
        process : 1 ;
        voltage : 1.8 ;
        temperature : 25 ;
    }
    voltage_map (VPWR, 1.8);
    voltage_map (VPB, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition ;
        variable_2 : normalized_voltage ;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.2823108, 0.466527, 0.5, 0.6507428, 1.0753715, 1.5");
        index_2 ("0, 1");
        values ("0, 0.01666666667", \
            "0, 0.03841766667", \
            "0, 0.08855483333", \
            "0, 0.1463390833", \
            "0, 0.2041233333", \
            "0, 0.3373208333", \
            "0, 0.470518", \
            "0, 0.777545", \
            "0, 0.8333333333", \
            "0, 1.084571333", \
            "0, 1.792285833", \
            "0, 2.5");
        driver_waveform_name : "ramp" ;
    }
    default_max_transition : 1.5 ;
    lu_table_template ("del_11_11") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("del_9_8") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("mpw_5") {
        variable_1 : related_pin_transition ;
        index_1 ("1, 2, 3, 4, 5");
    }
    lu_table_template ("mpw_8") {
        variable_1 : related_pin_transition ;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("vio_6_6") {
        variable_1 : related_pin_transition ;
        variable_2 : constrained_pin_transition ;
        index_1 ("1, 2, 3, 4, 5, 6");
        index_2 ("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_7_6") {
        variable_1 : related_pin_transition ;
        variable_2 : constrained_pin_transition ;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_7_7") {
        variable_1 : related_pin_transition ;
        variable_2 : constrained_pin_transition ;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.5168 ;
        clock_gating_integrated_cell : "latch_posedge" ;
        cell_leakage_power : 0.03945464866 ;
        leakage_power () {
            value : 0.03595671708 ;
            when : "!CLK&!GATE&!GCLK" ;
        }
        leakage_power () {
            value : 0.04217595314 ;
            when : "!CLK&GATE&!GCLK" ;
        }
        leakage_power () {
            value : 0.0361359897 ;
            when : "CLK&!GATE&!GCLK" ;
        }
        leakage_power () {
            value : 0.03619016822 ;
            when : "CLK&GATE&!GCLK" ;
        }
        leakage_power () {
            value : 0.04313717029 ;
            when : "CLK&!GATE&GCLK" ;
        }
        leakage_power () {
            value : 0.04313189355 ;
            when : "CLK&GATE&GCLK" ;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            voltage_name : "VPWR" ;
        }
        pin ("CLK") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            clock : true ;
            clock_gate_clock_pin : true ;
            capacitance : 0.002637342894 ;
            rise_capacitance : 0.002637342894 ;
            fall_capacitance : 0.002623402777 ;
            max_transition : 1.5 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : min_pulse_width ;
                related_output_pin : "GCLK" ;
                rise_constraint ("mpw_8") {
                    index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    values ("0.05296875, 0.1036010965, 0.1324400496, 0.1482406061, 0.157546559, 0.1655458624, 0.1649112922, 0.1499112351");
                }
                fall_constraint ("mpw_5") {
                    index_1 ("0.01, 0.5, 0.75, 1, 1.5");
                    values ("0.1571875, 0.3519067111, 0.4433269056, 0.5260844354, 0.6780002729");
                }
            }
        }
        pin ("GATE") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            clock_gate_enable_pin : true ;
            capacitance : 0.001285526769 ;
            rise_capacitance : 0.001285526769 ;
            fall_capacitance : 0.001271768001 ;
            max_transition : 1.5 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint ("vio_7_7") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("0.09277790996, 0.1250897346, 0.1487321812, 0.1787027719, 0.1972866508, 0.209157112, 0.2206952547", \
                        "0.07224166602, 0.1050298806, 0.1288405365, 0.1589133005, 0.1773843781, 0.1890035867, 0.2000332302", \
                        "0.06434447305, 0.09656025329, 0.1198671758, 0.1491341146, 0.1669899039, 0.1780073626, 0.187954326", \
                        "0.06621003245, 0.09717070814, 0.1193354168, 0.1474974694, 0.164431398, 0.1745895864, 0.1833619121", \
                        "0.08711021572, 0.1169293808, 0.137920285, 0.1652410611, 0.1815151795, 0.1912084472, 0.1989774637", \
                        "0.1465000285, 0.1755746854, 0.196076297, 0.2226948679, 0.2386866934, 0.2480442115, 0.2555276786", \
                        "0.2105727752, 0.2392768978, 0.2595579336, 0.2860422582, 0.3018853255, 0.3112675579, 0.3185635011");
                }
                fall_constraint ("vio_7_6") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("0.11484375, 0.19784375, 0.26534375, 0.3243794643, 0.3784151786, 0.4754866071", \
                        "0.10065625, 0.18346875, 0.2510872803, 0.3099799132, 0.3627328778, 0.4572100915", \
                        "0.09096875, 0.17359375, 0.2415808105, 0.3008303621, 0.353800577, 0.4484335758", \
                        "0.07759375, 0.16034375, 0.2288178711, 0.2882519232, 0.3416859754, 0.4368805444", \
                        "0.06234375, 0.1458178711, 0.2147919922, 0.2747876145, 0.3285332369, 0.4242744816", \
                        "0.05277232143, 0.1382723214, 0.2078064036, 0.2681970486, 0.3220876937, 0.4180245698", \
                        "0.05670089286, 0.1435108539, 0.213320815, 0.2739342757, 0.3280477364, 0.4242746579");
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : hold_rising ;
                rise_constraint ("vio_7_7") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("-0.03859375, -0.07078125, -0.09346875, -0.12059375, -0.1364304847, -0.1452672194, -0.1516906888", \
                        "-0.0294375, -0.05965625, -0.08021875, -0.1056241455, -0.1202521001, -0.1285369425, -0.1342182793", \
                        "-0.02828125, -0.05703125, -0.07596875, -0.09965454102, -0.1135737155, -0.1213066655, -0.1262458698", \
                        "-0.02996875, -0.05734375, -0.07421875, -0.09596533203, -0.1087807219, -0.1160961117, -0.1200510508", \
                        "-0.03884375, -0.06496704102, -0.08059033203, -0.09983691406, -0.1112305388, -0.1176241635, -0.1209114129", \
                        "-0.06609885204, -0.09109885204, -0.106098852, -0.1230654143, -0.132503233, -0.1379410516, -0.1399510923", \
                        "-0.09885395408, -0.1230889442, -0.1378239343, -0.1542939146, -0.1627181288, -0.1671423431, -0.1684907717");
                }
                fall_constraint ("vio_6_6") {
                    index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("-0.1025, -0.1848125, -0.251125, -0.3083290816, -0.3590331633, -0.4489413265", \
                        "-0.0749375, -0.15834375, -0.2271534729, -0.2861174759, -0.3384947441, -0.4317997427", \
                        "-0.056875, -0.140875, -0.2121819458, -0.2721941354, -0.325456325, -0.4201581589", \
                        "-0.03775, -0.1227444458, -0.1942388916, -0.2557729165, -0.3098069414, -0.4058749913", \
                        "-0.02530357143, -0.1130535714, -0.1839232368, -0.2453017219, -0.299930207, -0.3968816877", \
                        "-0.02935714286, -0.1177323624, -0.188107582, -0.2493027826, -0.3039979831, -0.4013883842");
                }
            }
        }
        pin ("GCLK") {
            direction : output ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            clock_gate_out_pin : true ;
            state_function : "(CLK*M0)" ;
            max_capacitance : 0.152903 ;
            max_transition : 1.613031246 ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise ("del_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.01408684182, 0.0226952, 0.0589081, 0.152903");
                    values ("0.06171598247, 0.06991644922, 0.08773462062, 0.129196698, 0.1690991523, 0.2328511689, 0.4997211699, 1.191566003", \
                        "0.06541454417, 0.07361538983, 0.09142137143, 0.1328781199, 0.172799381, 0.2365562602, 0.5034752882, 1.195285159", \
                        "0.07329036439, 0.08147944378, 0.09921911089, 0.1406067149, 0.1805501772, 0.2443488071, 0.5113365753, 1.203183531", \
                        "0.08979820844, 0.09821244552, 0.1161374671, 0.1574961864, 0.1974509499, 0.2613003578, 0.5284667934, 1.220390074", \
                        "0.1150914029, 0.1241807253, 0.1428137612, 0.1846565216, 0.2247985216, 0.2887909732, 0.556092433, 1.248257109", \
                        "0.1322141997, 0.1422230271, 0.1617872745, 0.2040499224, 0.244144313, 0.3082112974, 0.5758000731, 1.268031842", \
                        "0.142455159, 0.1534779423, 0.1741096098, 0.2169165315, 0.2570138796, 0.3209969147, 0.5888080228, 1.28111688", \
                        "0.1523033408, 0.16549487, 0.1889408934, 0.2334185689, 0.2736546182, 0.3375470953, 0.6052078338, 1.29781603", \
                        "0.1518244874, 0.1667869685, 0.1930399445, 0.2397084968, 0.280259612, 0.344140802, 0.6116215193, 1.304428693");
                }
                cell_fall ("del_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.01408684182, 0.0226952, 0.0589081, 0.152903");
                    values ("0.06527969448, 0.07078055009, 0.0813604399, 0.1022271678, 0.1205188756, 0.1487645545, 0.2685927511, 0.5699175991", \
                        "0.07078585857, 0.07627764634, 0.08685800478, 0.1077353868, 0.1260290413, 0.154276705, 0.2741116452, 0.5754326531", \
                        "0.08419046594, 0.08966065138, 0.1002096086, 0.1210882169, 0.1393979777, 0.167657673, 0.2875122597, 0.588847275", \
                        "0.116026472, 0.121457664, 0.1319729764, 0.1528980994, 0.1712489051, 0.1995467036, 0.3194679292, 0.6209000495", \
                        "0.1771093907, 0.1836496506, 0.1954208075, 0.2175589328, 0.2364364585, 0.2650275492, 0.3849475, 0.6864577871", \
                        "0.2302620278, 0.2380678592, 0.2516070279, 0.2752950942, 0.2947532061, 0.3238230278, 0.4441648673, 0.7455987464", \
                        "0.274520387, 0.2833599272, 0.2985203475, 0.3238722562, 0.3439282001, 0.3734854387, 0.4940005686, 0.7954704662", \
                        "0.3592983077, 0.369995766, 0.388189671, 0.4173225527, 0.4388382088, 0.4701375489, 0.5900454136, 0.8916292065", \
                        "0.4313352438, 0.4434225473, 0.4639570701, 0.4963785766, 0.5197013371, 0.5536235586, 0.6714813938, 0.9728176912");
                }
                rise_transition ("del_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.01408684182, 0.0226952, 0.0589081, 0.152903");
                    values ("0.01647532762, 0.02448253309, 0.04499100424, 0.1000340228, 0.1557317026, 0.2459480348, 0.6258587483, 1.611694821", \
                        "0.01648695196, 0.02448531623, 0.04499461482, 0.1000377943, 0.1557561643, 0.2459600787, 0.6259020635, 1.611831815", \
                        "0.01653413583, 0.02452944026, 0.0450194239, 0.1000398712, 0.1557576859, 0.2459644531, 0.6259806133, 1.611829264", \
                        "0.01752121152, 0.02546259434, 0.04563387916, 0.1001941878, 0.1557981381, 0.2458835446, 0.6257692749, 1.611709285", \
                        "0.0202502599, 0.027967544, 0.04764526834, 0.1014229933, 0.1565899918, 0.2463887023, 0.6258575202, 1.612094723", \
                        "0.02367542912, 0.0311181665, 0.04999236163, 0.1024620337, 0.1572157496, 0.2469046561, 0.6262245253, 1.612117888", \
                        "0.02698858843, 0.03441029269, 0.05255122467, 0.1036583297, 0.157794173, 0.2471411763, 0.6265945368, 1.612255379", \
                        "0.03353694257, 0.04159327297, 0.0589309221, 0.1069625059, 0.1596195623, 0.2479687821, 0.6269623481, 1.612641849", \
                        "0.03893946383, 0.04787345295, 0.06545519679, 0.1109920177, 0.1619165305, 0.2489838532, 0.6272011109, 1.613031246");
                }
                fall_transition ("del_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.01408684182, 0.0226952, 0.0589081, 0.152903");
                    values ("0.01169843466, 0.01539459094, 0.02405158239, 0.04534558218, 0.06666297916, 0.101801104, 0.2562143753, 0.6493984508", \
                        "0.0117024157, 0.01539797595, 0.02405526193, 0.04534594425, 0.06666528063, 0.1018037478, 0.2562112908, 0.6494284843", \
                        "0.01170682027, 0.0154133194, 0.02408030822, 0.04536078339, 0.06666832009, 0.1018054271, 0.2562108689, 0.6494046612", \
                        "0.01187148285, 0.01559383074, 0.02423784416, 0.04543900094, 0.06670730528, 0.1018219794, 0.256200982, 0.6493985626", \
                        "0.01622295243, 0.01977869256, 0.02776407954, 0.04806057604, 0.06865966926, 0.1030076966, 0.2562245989, 0.6493954345", \
                        "0.02069943526, 0.02457160985, 0.03232951585, 0.05146897798, 0.07143970244, 0.1075429108, 0.2569106266, 0.6493868649", \
                        "0.02449180638, 0.02874334495, 0.03668779425, 0.05498629581, 0.07417995946, 0.1101024498, 0.2575744863, 0.6495525126", \
                        "0.03156914861, 0.03660099927, 0.04535855777, 0.06292088526, 0.08068739868, 0.115119655, 0.2579963238, 0.6499498227", \
                        "0.03719760404, 0.04287136342, 0.05244445242, 0.07022028493, 0.09060186555, 0.1192711848, 0.2569851092, 0.6501912237");
                }
            }
        }
        pin ("M0") {
            direction : internal ;
            internal_node : "M0" ;
        }
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N" ;
        }
    }
    cell ("sky130_fd_sc_hd__clkinv_1") {
        area : 3.7536 ;
        cell_leakage_power : 0.007562597483 ;
        leakage_power () {
            value : 0.003312370922 ;
            when : "!A&Y" ;
        }
        leakage_power () {
            value : 0.01181282404 ;
            when : "A&!Y" ;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            capacitance : 0.002452605255 ;
            rise_capacitance : 0.002452605255 ;
            fall_capacitance : 0.002451023081 ;
            max_transition : 1.5 ;
        }
        pin ("Y") {
            direction : output ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            function : "!A" ;
            max_capacitance : 0.19044 ;
            max_transition : 1.337261904 ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("del_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00134617, 0.002208849964, 0.00362437, 0.005947000918, 0.00975806, 0.0160113937, 0.0262721, 0.04310826881, 0.0707337, 0.19044");
                    values ("0.01324591064, 0.01747910479, 0.02153088585, 0.02795221322, 0.03826538114, 0.0550102026, 0.08234894479, 0.1271171613, 0.2005251958, 0.3209402648, 0.8426063883", \
                        "0.01919206455, 0.02323970813, 0.02724983811, 0.03369460105, 0.04407473023, 0.06089305464, 0.08829538278, 0.1331210524, 0.2065582746, 0.3269834236, 0.8486366624", \
                        "0.0286679342, 0.03534772489, 0.04059917991, 0.0474497217, 0.05778712123, 0.07463375115, 0.102103127, 0.1469854015, 0.2204779755, 0.3409533951, 0.8626968978", \
                        "0.03683875733, 0.04580631817, 0.05279726353, 0.06197759654, 0.07387531663, 0.09066057492, 0.1181241727, 0.163037469, 0.2365562922, 0.3570816576, 0.8788181864", \
                        "0.04354595175, 0.0544921519, 0.06300513482, 0.07413137844, 0.08845682599, 0.1068128415, 0.1342291088, 0.1791340448, 0.2526734621, 0.3732108991, 0.8949824014", \
                        "0.05610855443, 0.07086238617, 0.08236552645, 0.09735656365, 0.1165181517, 0.1407893449, 0.171559836, 0.2163883614, 0.2898984666, 0.4104406542, 0.9322998166", \
                        "0.06651372438, 0.08436248962, 0.09836139166, 0.1166470859, 0.1399876897, 0.1694119592, 0.2064025115, 0.2537788477, 0.3272152021, 0.4477115292, 0.969547323", \
                        "0.08652932966, 0.1099265575, 0.1285623114, 0.1531072119, 0.1845781964, 0.2241825471, 0.2735694813, 0.335202993, 0.4135301367, 0.5338814805, 1.055623581", \
                        "0.1036593199, 0.1313892447, 0.1536771193, 0.1832728589, 0.22149661, 0.2697460299, 0.329850739, 0.4044336076, 0.4974395329, 0.6202271436, 1.141717291", \
                        "0.1379092886, 0.1732648061, 0.202066301, 0.2407737962, 0.291395367, 0.3560316462, 0.4369658026, 0.5371759671, 0.6609568901, 0.8148296283, 1.340572533", \
                        "0.1683282245, 0.2095693686, 0.2433786486, 0.2891862438, 0.3496331771, 0.427539709, 0.5257868387, 0.6478271977, 0.7982682429, 0.9840181908, 1.5396794");
                }
                cell_fall ("del_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00134617, 0.002208849964, 0.00362437, 0.005947000918, 0.00975806, 0.0160113937, 0.0262721, 0.04310826881, 0.0707337, 0.19044");
                    values ("0.01519737941, 0.02043801341, 0.0254169327, 0.03318973641, 0.04550882086, 0.06534270233, 0.09761368896, 0.150374477, 0.2368469104, 0.3786475167, 0.9928636257", \
                        "0.01932903205, 0.02439415086, 0.0293804278, 0.03727277854, 0.04978299058, 0.06981744083, 0.1022436259, 0.155118039, 0.2416595219, 0.3835054248, 0.9977795723", \
                        "0.02601443533, 0.03345834048, 0.03954443146, 0.0477529564, 0.06027320565, 0.08044758578, 0.1130685452, 0.1661184097, 0.2527935217, 0.3947281756, 1.009096956", \
                        "0.03078690884, 0.04042212115, 0.04829323197, 0.05892596735, 0.07300217206, 0.09310630034, 0.1257698428, 0.1789182835, 0.2656823703, 0.4076953376, 1.022145707", \
                        "0.03406324135, 0.04554993462, 0.05489894566, 0.06752949414, 0.0842472694, 0.1060585457, 0.1386518769, 0.1918170484, 0.2786306954, 0.4207000085, 1.035211756", \
                        "0.03863264454, 0.05365441982, 0.06585620642, 0.0822941332, 0.1040121045, 0.1323023597, 0.1688671229, 0.2218652114, 0.3086626183, 0.4507574671, 1.065446269", \
                        "0.04094801463, 0.05884648497, 0.07340908178, 0.09303465136, 0.1189213643, 0.1525885841, 0.1960233012, 0.2522854148, 0.3389170163, 0.480970576, 1.09563729", \
                        "0.04212454269, 0.06532246763, 0.08425786125, 0.1098141198, 0.1435738981, 0.187480971, 0.2439683697, 0.3163290054, 0.4093530104, 0.5510147338, 1.165461172", \
                        "0.04030520586, 0.06768786904, 0.09006812924, 0.120428863, 0.1606463808, 0.2129714271, 0.2803175879, 0.3664342916, 0.4763478946, 0.62161778, 1.235469172", \
                        "0.03076718352, 0.06557638148, 0.09422913422, 0.1332474786, 0.1852426037, 0.253257814, 0.3410341281, 0.4532620059, 0.5961351553, 0.7779559798, 1.39753217", \
                        "0.01734662271, 0.05796775615, 0.09150990148, 0.1373395889, 0.1986376083, 0.2792498882, 0.383648348, 0.5173890961, 0.6876306241, 0.9039111584, 1.560510454");
                }
                rise_transition ("del_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00134617, 0.002208849964, 0.00362437, 0.005947000918, 0.00975806, 0.0160113937, 0.0262721, 0.04310826881, 0.0707337, 0.19044");
                    values ("0.007537913741, 0.01281252064, 0.01818622088, 0.02699482597, 0.04143779349, 0.06512501846, 0.1040112893, 0.1677544992, 0.2724144044, 0.444167981, 1.188094674", \
                        "0.008987816748, 0.01320285635, 0.01819052077, 0.02699561218, 0.04143622944, 0.06511615877, 0.1040169179, 0.1677888467, 0.2724158524, 0.4441533335, 1.188050835", \
                        "0.01493947602, 0.01935458177, 0.02269461385, 0.02945057847, 0.04217396398, 0.06512992425, 0.1040125154, 0.1677713572, 0.2724050162, 0.4440574677, 1.188107215", \
                        "0.02025964869, 0.02569337162, 0.03027310359, 0.03618295741, 0.04673301375, 0.06703528019, 0.1040064604, 0.1677829005, 0.2723952465, 0.4441684295, 1.188138079", \
                        "0.02511233012, 0.03152560099, 0.03668370987, 0.04381412405, 0.0534543747, 0.07148733312, 0.1057860118, 0.1677893553, 0.2724122487, 0.4441502065, 1.188088211", \
                        "0.03474761822, 0.04328644141, 0.0499555386, 0.0588166179, 0.07068230904, 0.08686543945, 0.115781557, 0.1714029939, 0.2724030509, 0.4441124373, 1.187938577", \
                        "0.04310587184, 0.0536335693, 0.06173561586, 0.07218422312, 0.08599952343, 0.1045188089, 0.1306521568, 0.1806134283, 0.2750568985, 0.4440834582, 1.188086892", \
                        "0.05941093884, 0.07365482029, 0.08478310764, 0.09906106879, 0.1171627552, 0.140369283, 0.1708933415, 0.2136843404, 0.2950167973, 0.449092533, 1.187957429", \
                        "0.07358720498, 0.09087867493, 0.1044430928, 0.1220669071, 0.1443083127, 0.1720799757, 0.2075588273, 0.2545722773, 0.3263175953, 0.4667484202, 1.187998176", \
                        "0.1025212573, 0.1248976715, 0.1430682303, 0.1670798001, 0.1976109378, 0.2353405732, 0.2819256895, 0.3408484719, 0.4181635071, 0.5354945756, 1.192791336", \
                        "0.1287887114, 0.1548614789, 0.1765738059, 0.2054929157, 0.2429790349, 0.2899139197, 0.3465976123, 0.4170354136, 0.5066346215, 0.6257559196, 1.223071501");
                }
                fall_transition ("del_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00134617, 0.002208849964, 0.00362437, 0.005947000918, 0.00975806, 0.0160113937, 0.0262721, 0.04310826881, 0.0707337, 0.19044");
                    values ("0.00758643641, 0.01330799827, 0.01914402333, 0.02871735731, 0.04443184457, 0.07021260763, 0.1125193063, 0.1819394393, 0.2958434778, 0.4827557114, 1.2927503", \
                        "0.00847165556, 0.01345379502, 0.01914652657, 0.02871926617, 0.04443557815, 0.07021266547, 0.112519548, 0.1819308012, 0.2958318666, 0.482740521, 1.292795907", \
                        "0.01386290349, 0.01896044316, 0.0231269092, 0.03078817542, 0.04495008281, 0.07022000766, 0.112515073, 0.1819346706, 0.2958156911, 0.4827562127, 1.292794631", \
                        "0.01892571385, 0.02541330887, 0.0306741629, 0.037798673, 0.04960627489, 0.07199052338, 0.1125312063, 0.1819487368, 0.2958402174, 0.4827887144, 1.292737175", \
                        "0.02340352722, 0.03107484025, 0.03721350093, 0.04558321417, 0.05689703699, 0.07677906007, 0.114337028, 0.1819573559, 0.2958577177, 0.4827140712, 1.29279219", \
                        "0.03222002981, 0.04231415448, 0.05026261039, 0.06091561905, 0.07499845929, 0.09386333925, 0.12548945, 0.1859886929, 0.295884742, 0.4827728964, 1.292762437", \
                        "0.03986488061, 0.0520232683, 0.06155785179, 0.07412342324, 0.09071937643, 0.1125149411, 0.1422545221, 0.1966528708, 0.2990503209, 0.4827936096, 1.292687879", \
                        "0.05511018457, 0.07104895469, 0.0836214684, 0.1001786998, 0.1216392999, 0.1494470966, 0.1856802668, 0.234553823, 0.3222866521, 0.4890938469, 1.292635972", \
                        "0.06859502058, 0.08754310722, 0.102549113, 0.1224166359, 0.1481022465, 0.1811184235, 0.2236809466, 0.2791852329, 0.3585045988, 0.5100626333, 1.292787712", \
                        "0.09644658182, 0.1205709859, 0.1400270914, 0.1659652075, 0.199763965, 0.2429920799, 0.2981364778, 0.3687548717, 0.4604763296, 0.5899958323, 1.299510397", \
                        "0.1219769042, 0.1499704603, 0.1728226502, 0.2035907457, 0.2439042919, 0.2958061352, 0.3617249987, 0.4454941152, 0.5527822004, 0.6931146016, 1.337261904");
                }
            }
        }
    }
}
