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
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        /* measured by run full-4f31840-2026-12-21-5 */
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
        }
        pin ("GATE") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            clock_gate_enable_pin : true ;
            capacitance : 0.001285526769 ;
            rise_capacitance : 0.001285526769 ;
            fall_capacitance : 0.001271768001 ;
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
                        "0.08979687548, 0.09821244552, 0.116136452, 0.1574952991, 0.197450865, 0.2613003578, 0.5284667934, 1.220390074", \
                        "0.1150916804, 0.1241808716, 0.1428141231, 0.1846565216, 0.224798616, 0.2887909732, 0.556092433, 1.248257109", \
                        "0.1322141997, 0.142222358, 0.1617880814, 0.2040501176, 0.2441435972, 0.3082112974, 0.5757897921, 1.268031842", \
                        "0.1424544559, 0.1534773006, 0.1741092468, 0.2169165315, 0.2570130316, 0.3209969059, 0.5888080228, 1.28111688", \
                        "0.1523034318, 0.1654947291, 0.1889420866, 0.2334195098, 0.273654497, 0.3375470953, 0.6052053514, 1.29781603", \
                        "0.1518245541, 0.1667830542, 0.193040181, 0.239705156, 0.280259612, 0.344140802, 0.6116215193, 1.304428693");
                }
                cell_fall ("del_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.01408684182, 0.0226952, 0.0589081, 0.152903");
                    values ("0.06527957337, 0.07078092763, 0.0813601302, 0.1022270074, 0.1205070285, 0.1486768099, 0.2673530693, 0.5634599709", \
                        "0.07078302426, 0.07628020747, 0.08685807059, 0.107732926, 0.1260186654, 0.1542068083, 0.2729793593, 0.5692003756", \
                        "0.0841900887, 0.08966296863, 0.100209245, 0.1210892769, 0.1393931662, 0.1676144284, 0.2865957533, 0.5831203016", \
                        "0.1160268057, 0.1214573536, 0.1319728598, 0.1528984054, 0.171247734, 0.1995368544, 0.3189021032, 0.6161081585", \
                        "0.1771078767, 0.1836488397, 0.1954206774, 0.2175583457, 0.2364362385, 0.2650253647, 0.3847566654, 0.683323564", \
                        "0.2302704713, 0.2380697403, 0.2516043036, 0.2752920502, 0.2947477684, 0.3238215951, 0.4441128098, 0.7436678133", \
                        "0.2745186874, 0.2833602446, 0.2985217194, 0.3238740174, 0.3439282385, 0.3734871943, 0.4939764845, 0.7942984057", \
                        "0.3592989148, 0.3699950501, 0.3881939395, 0.4173243415, 0.4388387626, 0.4701384118, 0.5900454765, 0.8912631797", \
                        "0.4313360664, 0.4434279705, 0.4639571444, 0.4963800044, 0.5197016734, 0.553628331, 0.6714777053, 0.9726991301");
                }
                rise_transition ("del_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.01408684182, 0.0226952, 0.0589081, 0.152903");
                    values ("0.01647532762, 0.02448253309, 0.04499100424, 0.1000340228, 0.1557317026, 0.2459480348, 0.6258587483, 1.611694821", \
                        "0.01648695196, 0.02448531623, 0.04499461482, 0.1000377943, 0.1557561643, 0.2459600787, 0.6259020635, 1.611831815", \
                        "0.01653413583, 0.02452944026, 0.0450194239, 0.1000398712, 0.1557576859, 0.2459644531, 0.6259806133, 1.611829264", \
                        "0.01752529246, 0.02546259434, 0.04562268168, 0.10018202, 0.1558037495, 0.2458835446, 0.6257692749, 1.611709285", \
                        "0.02025395167, 0.02796842901, 0.04763799109, 0.1014229933, 0.1565881599, 0.2463887023, 0.6258575202, 1.612094723", \
                        "0.02367542912, 0.03111880696, 0.04999258033, 0.1024620417, 0.157239875, 0.2469046561, 0.6261624474, 1.612117888", \
                        "0.02698670459, 0.03440810827, 0.05254754925, 0.1036583297, 0.1578014283, 0.247141097, 0.6265945368, 1.612255379", \
                        "0.03353646825, 0.04159348986, 0.05893072797, 0.1069669589, 0.1596196718, 0.2479687821, 0.6268980316, 1.612641849", \
                        "0.0389413489, 0.04787199115, 0.06545719994, 0.110992789, 0.1619165305, 0.2489838532, 0.6272011109, 1.613031246");
                }
                fall_transition ("del_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.01408684182, 0.0226952, 0.0589081, 0.152903");
                    values ("0.01169333955, 0.01539683939, 0.02405171048, 0.04534522151, 0.06666695263, 0.1018072108, 0.2562320976, 0.6494572047", \
                        "0.01170415049, 0.01539630911, 0.02405511856, 0.04534797353, 0.06666415336, 0.1018083276, 0.2562275595, 0.6494536084", \
                        "0.01170884035, 0.01541351074, 0.02408113549, 0.04535802274, 0.0666689911, 0.1018080722, 0.2562242532, 0.6494484072", \
                        "0.01187267974, 0.01559463888, 0.02423772601, 0.04544032331, 0.06671221237, 0.1018189961, 0.2562061013, 0.6494298018", \
                        "0.01622279211, 0.01977900419, 0.02776294583, 0.04805872398, 0.06866370551, 0.1030050149, 0.2562210835, 0.649401013", \
                        "0.02070097071, 0.02457227803, 0.03232915266, 0.05147800161, 0.0714358307, 0.1075382203, 0.2569182673, 0.6493844709", \
                        "0.02449166216, 0.02874385683, 0.03667776564, 0.05499273641, 0.07418187408, 0.1101040496, 0.2575716292, 0.6495567029", \
                        "0.03156995925, 0.03660351341, 0.04535540201, 0.06293047846, 0.08068676345, 0.115121631, 0.2579899901, 0.6499484255", \
                        "0.03719775182, 0.04286902479, 0.05244329746, 0.07020597762, 0.09060449692, 0.1192644617, 0.2569712498, 0.6501815574");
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
        /* measured by run full-4f31840-2026-12-21-5 */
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
                    values ("0.01324544464, 0.01747925058, 0.0215308668, 0.02795383072, 0.03826443194, 0.05500196382, 0.08231224067, 0.1270019383, 0.2002388366, 0.3203395387, 0.8405327668", \
                        "0.0191920471, 0.02323856097, 0.02725106793, 0.03369893505, 0.04407441631, 0.06089048902, 0.08827399623, 0.1330284225, 0.2063069944, 0.3264431226, 0.8466528717", \
                        "0.02866846038, 0.03534711202, 0.04059900857, 0.04744910896, 0.05778718356, 0.07463315906, 0.1020917687, 0.1469308623, 0.2202996257, 0.3405099896, 0.860837796", \
                        "0.03683954969, 0.04580650632, 0.05279687539, 0.06197886774, 0.07387538265, 0.09065890303, 0.1181200985, 0.1630069026, 0.2364339979, 0.356718343, 0.8770814058", \
                        "0.04354280995, 0.05449116047, 0.06300504982, 0.07413158394, 0.08845693939, 0.1068130991, 0.1342272995, 0.1791176165, 0.2525903451, 0.3729210008, 0.893465402", \
                        "0.0561188984, 0.07086626137, 0.08236733644, 0.09735873138, 0.1165176848, 0.1407885038, 0.1715594772, 0.2163794727, 0.2898687894, 0.410249612, 0.9310195422", \
                        "0.06651624487, 0.08436025963, 0.09836000759, 0.1166427436, 0.1399880788, 0.1694125088, 0.2064029028, 0.253783133, 0.3272027612, 0.44761473, 0.9685078537", \
                        "0.08652195633, 0.109924606, 0.1285652989, 0.1531038872, 0.1845759548, 0.2241778163, 0.2735721792, 0.3352029491, 0.4135271223, 0.5338334229, 1.054946676", \
                        "0.1036593878, 0.1313916849, 0.1536760204, 0.1832774639, 0.2214869062, 0.2697417111, 0.3298500056, 0.4044322252, 0.4974444781, 0.6202282711, 1.141313889", \
                        "0.1379090517, 0.1732611209, 0.2020760567, 0.2407746827, 0.2913948999, 0.3560293122, 0.4369708862, 0.5371848118, 0.6609566271, 0.8148308303, 1.340404314", \
                        "0.168327288, 0.2095514861, 0.2433809258, 0.2891892621, 0.3496324745, 0.4275342711, 0.5257972185, 0.6478194251, 0.7982696982, 0.9840064623, 1.53964087");
                }
                cell_fall ("del_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00134617, 0.002208849964, 0.00362437, 0.005947000918, 0.00975806, 0.0160113937, 0.0262721, 0.04310826881, 0.0707337, 0.19044");
                    values ("0.01519737941, 0.02043801341, 0.0254169327, 0.03318973641, 0.04550882086, 0.06534270233, 0.09761368896, 0.150374477, 0.2368469104, 0.3786475167, 0.9928636257", \
                        "0.01932957654, 0.02439415086, 0.0293804278, 0.03727277854, 0.04978299058, 0.06981744083, 0.1022436259, 0.155118039, 0.2416595219, 0.3835054248, 0.9977795723", \
                        "0.02601285074, 0.03345613461, 0.03954456354, 0.04775278779, 0.06027025903, 0.08044848541, 0.1130685452, 0.1661184097, 0.2527935217, 0.3947281756, 1.009096956", \
                        "0.03078623644, 0.04042247442, 0.0482894524, 0.05892578772, 0.07300212664, 0.09310730791, 0.1257677221, 0.1789182835, 0.2656823703, 0.4076953376, 1.022145707", \
                        "0.0340547787, 0.04555032739, 0.05490009042, 0.06753343104, 0.08424212247, 0.1060609248, 0.1386514614, 0.1918144574, 0.2786306954, 0.4207000085, 1.035211756", \
                        "0.03863447672, 0.0536574949, 0.06586370293, 0.0823033998, 0.1040116457, 0.1323098025, 0.1688678698, 0.2218641852, 0.3086650747, 0.4507574671, 1.065446269", \
                        "0.04094948642, 0.05885133047, 0.07342399127, 0.09302954924, 0.1189188247, 0.1525873335, 0.1960253657, 0.2522858915, 0.3389166499, 0.48097168, 1.09563729", \
                        "0.04213870095, 0.06533141969, 0.08425843239, 0.1098214626, 0.1435740712, 0.1874718303, 0.2439701554, 0.3163354631, 0.4093589792, 0.5510313866, 1.165461172", \
                        "0.04033083256, 0.06768033386, 0.0900897052, 0.1204413894, 0.1606457454, 0.2129785455, 0.2803168795, 0.3664324386, 0.4763569138, 0.6216118962, 1.235469172", \
                        "0.0307586091, 0.06557839987, 0.09423480394, 0.1332426928, 0.185234467, 0.2532619782, 0.3410428987, 0.4532745314, 0.5961363055, 0.7779564584, 1.39753217", \
                        "0.0173435873, 0.05796508389, 0.09152765834, 0.1373310957, 0.1986509225, 0.2792503825, 0.3836424543, 0.5173850422, 0.6876251068, 0.9038828329, 1.560510454");
                }
                rise_transition ("del_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00134617, 0.002208849964, 0.00362437, 0.005947000918, 0.00975806, 0.0160113937, 0.0262721, 0.04310826881, 0.0707337, 0.19044");
                    values ("0.00753925429, 0.01281292116, 0.01818621303, 0.02699517387, 0.04143776945, 0.0651273179, 0.1040047981, 0.1677835385, 0.2724331048, 0.4441112957, 1.188143209", \
                        "0.008993047636, 0.01320311828, 0.01818880337, 0.02699426445, 0.04143677748, 0.06512641616, 0.1040008227, 0.1677942369, 0.2724089739, 0.444150247, 1.18800953", \
                        "0.01493740163, 0.01936434181, 0.02269463847, 0.0294493771, 0.042169901, 0.06512548545, 0.1040132913, 0.1677648133, 0.2723901027, 0.4441672434, 1.188126441", \
                        "0.02024219271, 0.02569632761, 0.03024076241, 0.03621421536, 0.04673371224, 0.06703751448, 0.104007085, 0.1677835306, 0.2723818711, 0.4441686082, 1.188101988", \
                        "0.02505115465, 0.03152537499, 0.03668061708, 0.04381763043, 0.05345521676, 0.07148604945, 0.1057936962, 0.1677586056, 0.2724285485, 0.4441574913, 1.188229772", \
                        "0.03480605874, 0.04323343082, 0.04995197909, 0.05882337047, 0.07068261125, 0.08685691737, 0.1158050311, 0.1713658442, 0.2724604455, 0.4441392586, 1.188180578", \
                        "0.04313008426, 0.05362008768, 0.06172509875, 0.07222618305, 0.08601412495, 0.1045102524, 0.1306654337, 0.1806755228, 0.2750566934, 0.444144594, 1.187919388", \
                        "0.05938894044, 0.07362117478, 0.08470798429, 0.09896381702, 0.117166866, 0.1403561478, 0.1708944953, 0.2136823114, 0.294998546, 0.4490709071, 1.188255402", \
                        "0.07358726202, 0.0908849487, 0.1044711868, 0.1222653838, 0.1442428124, 0.1720568892, 0.2076071459, 0.2545475433, 0.3262800465, 0.4667863844, 1.188215544", \
                        "0.1024836045, 0.1248972027, 0.1430363848, 0.1670956098, 0.1976218338, 0.2352252897, 0.2819008167, 0.3407808921, 0.4181618027, 0.5356417653, 1.19285957", \
                        "0.1287817951, 0.1549165983, 0.1765670609, 0.2055235008, 0.242988803, 0.2898368721, 0.3465586818, 0.4170368801, 0.5066483892, 0.6256422153, 1.223011763");
                }
                fall_transition ("del_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00134617, 0.002208849964, 0.00362437, 0.005947000918, 0.00975806, 0.0160113937, 0.0262721, 0.04310826881, 0.0707337, 0.19044");
                    values ("0.00758643641, 0.01330799827, 0.01914402333, 0.02871735731, 0.04443184457, 0.07021260763, 0.1125193063, 0.1819394393, 0.2958434778, 0.4827557114, 1.2927503", \
                        "0.008471427396, 0.01345379502, 0.01914652657, 0.02871926617, 0.04443557815, 0.07021266547, 0.112519548, 0.1819308012, 0.2958318666, 0.482740521, 1.292795907", \
                        "0.01385678287, 0.01897339673, 0.02312774374, 0.03079398322, 0.04495312359, 0.07022211247, 0.112515073, 0.1819346706, 0.2958156911, 0.4827562127, 1.292794631", \
                        "0.01892691887, 0.02541287626, 0.03067345399, 0.03780632963, 0.04960811478, 0.07197406862, 0.1125321303, 0.1819487368, 0.2958402174, 0.4827887144, 1.292737175", \
                        "0.02339246331, 0.03107419609, 0.03721599095, 0.04556831497, 0.05688842782, 0.07678855559, 0.1143471519, 0.1819549431, 0.2958577177, 0.4827140712, 1.29279219", \
                        "0.03220848126, 0.04230779834, 0.05028280239, 0.06087616041, 0.07499574128, 0.09385036534, 0.1254814509, 0.185998277, 0.2958756779, 0.4827728964, 1.292762437", \
                        "0.03985769435, 0.05203167559, 0.06154327741, 0.07415037991, 0.09071452241, 0.1125588168, 0.1422317911, 0.1966531322, 0.2990496328, 0.4827924639, 1.292687879", \
                        "0.05510609486, 0.07105915148, 0.08362546255, 0.1001649944, 0.1216373222, 0.1493881867, 0.1856472719, 0.2345063542, 0.3224336335, 0.4889977353, 1.292635972", \
                        "0.06861841705, 0.08753163721, 0.1025734794, 0.1224132781, 0.1480897105, 0.1810921256, 0.2236799631, 0.2791892513, 0.3586011329, 0.5100655153, 1.292787712", \
                        "0.09647802405, 0.1205518215, 0.1399801713, 0.1659791918, 0.1997660863, 0.2429487847, 0.2981213897, 0.3686166364, 0.4602698006, 0.5899700536, 1.299510397", \
                        "0.1219735159, 0.1499767841, 0.1728046068, 0.2034978198, 0.2438648507, 0.2958085077, 0.3616762958, 0.445495021, 0.5527775328, 0.6930440477, 1.337261904");
                }
            }
        }
    }
}
