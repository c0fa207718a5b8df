/*
 * sky130_fd_sc_hd_tt_evade: characterised by EVADE (`evade cells`) with ngspice on the kit's own netlists.
 * Kit sky130A_hd_tt: models sky130A/libs.tech/combined/sky130.lib.spice section tt, 25 C, 1.8 V.
 * Units, delay/slew thresholds and slew derate are the kit Liberty header's.
 * Index rule: input slew = 10 points from 0.01 to the header's default_max_transition 1.5, at (0, 2, 3, 5, 7, 9, 12, 15, 18, 20) twentieths of the log range; load = 10 points from 0.0005 to drive x 0.1 (drive = the _N suffix), at (0, 4, 6, 8, 10, 12, 14, 16, 18, 20) twentieths of the log range.
 * Every table value is one ngspice measurement at exactly that (slew, load).
 * Pin capacitance: charge through a 0 V source in series with the pin over one input edge
 * / vdd, output unloaded, at input slew 0.0577606; the largest over the pin's
 * sensitising side-input states.
 * A timing group whose pin has several sensitising side-input states holds, point by point,
 * the worst (largest) value over those states; the comment above it says which state was
 * worst at how many of the 100 points.
 */
library ("sky130_fd_sc_hd_tt_evade") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_operating_conditions : "tt_25C_1v8V";
    operating_conditions ("tt_25C_1v8V") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25;
    }
    lu_table_template ("delay_10x10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }

    cell ("sky130_fd_sc_hd__a21oi_1") {
        area : 5.0048;
        pin ("A1") {
            direction : "input";
            capacitance : 0.00202735;
            rise_capacitance : 0.00202778;
            fall_capacitance : 0.00202692;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.001983965;
            rise_capacitance : 0.001993;
            fall_capacitance : 0.00197493;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.00205641;
            rise_capacitance : 0.00205726;
            fall_capacitance : 0.00205556;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            /* A1 negative_unate: state A1 */
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0488644, 0.0649781, 0.0813097, 0.108186, 0.152943, 0.228207, 0.355477, 0.571262, 0.937552, 1.55959", \
"0.0508611, 0.0669143, 0.0833614, 0.110466, 0.155487, 0.230976, 0.35842, 0.574326, 0.940694, 1.56278", \
"0.052596, 0.0685423, 0.0849915, 0.112175, 0.157329, 0.232955, 0.360509, 0.576495, 0.942916, 1.56504", \
"0.0581458, 0.0737845, 0.0901191, 0.117333, 0.162687, 0.2386, 0.366422, 0.582615, 0.949182, 1.5714", \
"0.0674218, 0.0827515, 0.0988599, 0.125911, 0.171285, 0.247408, 0.375526, 0.591992, 0.958765, 1.58112", \
"0.0819259, 0.097429, 0.113332, 0.140114, 0.185295, 0.261435, 0.389774, 0.606543, 0.973589, 1.59615", \
"0.113344, 0.13347, 0.152229, 0.180644, 0.225514, 0.30135, 0.429666, 0.646737, 1.01424, 1.63724", \
"0.162435, 0.191682, 0.21722, 0.254036, 0.307629, 0.38704, 0.515245, 0.732292, 1.10007, 1.72355", \
"0.237826, 0.282348, 0.32075, 0.374333, 0.44782, 0.549603, 0.695198, 0.915102, 1.28316, 1.90698", \
"0.317421, 0.374094, 0.423492, 0.492884, 0.587648, 0.715224, 0.889385, 1.13638, 1.5091, 2.13347");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0329256, 0.0525868, 0.0736007, 0.109244, 0.169716, 0.272352, 0.446633, 0.742614, 1.24537, 2.09935", \
"0.0329467, 0.0525926, 0.0736022, 0.109246, 0.169716, 0.272352, 0.446633, 0.742614, 1.24537, 2.09935", \
"0.0329565, 0.052596, 0.0736025, 0.109246, 0.169716, 0.272352, 0.446633, 0.742614, 1.24537, 2.09935", \
"0.032999, 0.0526103, 0.0736072, 0.109246, 0.169716, 0.272352, 0.446632, 0.742614, 1.24537, 2.09935", \
"0.033275, 0.0526901, 0.0736295, 0.109248, 0.169716, 0.272352, 0.446632, 0.742614, 1.24537, 2.09935", \
"0.0363136, 0.0541535, 0.0740691, 0.109304, 0.169718, 0.272352, 0.446632, 0.742614, 1.24537, 2.09935", \
"0.0491373, 0.0665689, 0.0838072, 0.115336, 0.171913, 0.272384, 0.446632, 0.742614, 1.24537, 2.09935", \
"0.0751604, 0.0940638, 0.113005, 0.143633, 0.193432, 0.284283, 0.449399, 0.742615, 1.24537, 2.09935", \
"0.124098, 0.147415, 0.169898, 0.204504, 0.258136, 0.343585, 0.488442, 0.758378, 1.24616, 2.09935", \
"0.173063, 0.200994, 0.228275, 0.269481, 0.330603, 0.422724, 0.567496, 0.81285, 1.27107, 2.10043");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0225544, 0.0285578, 0.0345711, 0.0443737, 0.0605334, 0.0874787, 0.132794, 0.209386, 0.339186, 0.559429", \
"0.0245871, 0.0306116, 0.0366425, 0.0464637, 0.06264, 0.0895977, 0.134921, 0.211519, 0.341323, 0.561568", \
"0.0261257, 0.0321493, 0.0381891, 0.0480231, 0.0642117, 0.0911791, 0.136509, 0.213112, 0.342918, 0.563165", \
"0.0309673, 0.0368311, 0.0428517, 0.0527034, 0.0689215, 0.0959154, 0.141265, 0.21788, 0.347695, 0.567947", \
"0.0381349, 0.0448227, 0.0508632, 0.0606153, 0.076834, 0.103854, 0.149226, 0.225858, 0.355683, 0.575941", \
"0.0463624, 0.0548828, 0.0625911, 0.0737935, 0.0901162, 0.117102, 0.162479, 0.239118, 0.368949, 0.589212", \
"0.059797, 0.0721788, 0.0834463, 0.0998063, 0.122893, 0.154818, 0.200561, 0.277091, 0.406861, 0.627089", \
"0.070413, 0.0885457, 0.105146, 0.12932, 0.163429, 0.210309, 0.273632, 0.358554, 0.48786, 0.707792", \
"0.0664615, 0.0930694, 0.117559, 0.153364, 0.204025, 0.273662, 0.367291, 0.491491, 0.655518, 0.880366", \
"0.0432168, 0.0774673, 0.109094, 0.155469, 0.221293, 0.312004, 0.434038, 0.595504, 0.807375, 1.08526");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0171526, 0.02398, 0.0312132, 0.0434342, 0.0641913, 0.0994926, 0.159527, 0.261544, 0.434835, 0.72915", \
"0.0170348, 0.023937, 0.0311884, 0.0434276, 0.0641905, 0.0994934, 0.159526, 0.261544, 0.434835, 0.729151", \
"0.0168617, 0.0238753, 0.0311587, 0.0434211, 0.0641893, 0.0994936, 0.159527, 0.261544, 0.434835, 0.72915", \
"0.0176125, 0.0240275, 0.0310587, 0.0433552, 0.0641778, 0.0994926, 0.159527, 0.261544, 0.434835, 0.72915", \
"0.0214164, 0.0269041, 0.0330989, 0.0442355, 0.0641925, 0.0994868, 0.159527, 0.261544, 0.434835, 0.72915", \
"0.0266263, 0.033669, 0.0401115, 0.0496668, 0.0674064, 0.100164, 0.159527, 0.261544, 0.434835, 0.72915", \
"0.0401997, 0.0497547, 0.0582463, 0.070559, 0.0883624, 0.115301, 0.166248, 0.262121, 0.434835, 0.72915", \
"0.0633933, 0.0774522, 0.0896311, 0.106775, 0.130578, 0.163713, 0.210593, 0.289361, 0.442554, 0.729151", \
"0.101536, 0.122979, 0.141367, 0.166838, 0.201276, 0.247397, 0.309645, 0.39561, 0.523018, 0.765678", \
"0.139885, 0.168487, 0.192925, 0.226611, 0.271771, 0.33137, 0.409924, 0.51497, 0.659472, 0.874737");
                }
            }
            /* A2 negative_unate: state A2 */
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0662247, 0.0812134, 0.0969129, 0.123255, 0.167633, 0.242656, 0.369791, 0.585509, 0.95177, 1.5738", \
"0.0686534, 0.083732, 0.0995114, 0.125953, 0.17043, 0.245537, 0.372736, 0.588497, 0.954786, 1.57683", \
"0.0705476, 0.0856518, 0.101466, 0.127957, 0.17249, 0.247651, 0.374891, 0.590682, 0.956992, 1.57905", \
"0.076302, 0.0913993, 0.107242, 0.133804, 0.178446, 0.253726, 0.381073, 0.596945, 0.96331, 1.5854", \
"0.0856672, 0.100697, 0.116511, 0.143078, 0.187782, 0.263171, 0.390642, 0.606622, 0.973067, 1.59521", \
"0.100604, 0.115569, 0.131325, 0.157836, 0.202523, 0.277967, 0.405548, 0.621654, 0.988208, 1.61043", \
"0.137852, 0.1552, 0.172293, 0.198936, 0.243562, 0.318979, 0.446632, 0.662906, 1.02966, 1.65207", \
"0.198484, 0.221732, 0.243742, 0.277261, 0.328032, 0.405423, 0.533242, 0.749673, 1.11665, 1.73931", \
"0.29333, 0.328019, 0.360115, 0.407269, 0.475052, 0.572424, 0.714792, 0.933408, 1.30091, 1.92396", \
"0.388758, 0.433372, 0.474873, 0.535866, 0.622585, 0.743375, 0.912542, 1.15606, 1.52743, 2.15121");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0463603, 0.0662368, 0.0873858, 0.123186, 0.183835, 0.286669, 0.461161, 0.757357, 1.26033, 2.11452", \
"0.0463676, 0.0662398, 0.0873853, 0.123185, 0.183835, 0.28667, 0.461161, 0.757357, 1.26033, 2.11452", \
"0.0463651, 0.0662372, 0.087387, 0.123186, 0.183835, 0.28667, 0.46116, 0.757357, 1.26033, 2.11452", \
"0.0463766, 0.0662423, 0.0873874, 0.123185, 0.183835, 0.28667, 0.46116, 0.757357, 1.26033, 2.11452", \
"0.0464286, 0.0662606, 0.0873913, 0.123187, 0.183836, 0.28667, 0.461161, 0.757357, 1.26033, 2.11452", \
"0.0474996, 0.0665733, 0.0874905, 0.123202, 0.183835, 0.28667, 0.46116, 0.757357, 1.26033, 2.11452", \
"0.0583996, 0.0755931, 0.0943261, 0.127272, 0.185089, 0.286679, 0.46116, 0.757357, 1.26033, 2.11452", \
"0.0830934, 0.102206, 0.121381, 0.152423, 0.203694, 0.296619, 0.463259, 0.757357, 1.26033, 2.11452", \
"0.131683, 0.155053, 0.177474, 0.212156, 0.266184, 0.352357, 0.499684, 0.771728, 1.26091, 2.11452", \
"0.1801, 0.209141, 0.23644, 0.27739, 0.338365, 0.430787, 0.576307, 0.824207, 1.28464, 2.11541");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0257421, 0.0317193, 0.0377184, 0.0475086, 0.0636593, 0.0905981, 0.135909, 0.212499, 0.342297, 0.562539", \
"0.0278355, 0.0338252, 0.0398334, 0.0496333, 0.065792, 0.0927368, 0.138052, 0.214644, 0.344444, 0.564687", \
"0.0292761, 0.0352684, 0.0412832, 0.0510913, 0.0672573, 0.0942077, 0.139526, 0.216121, 0.345923, 0.566167", \
"0.0334763, 0.0394101, 0.0454271, 0.0552563, 0.0714482, 0.0984198, 0.143753, 0.220358, 0.350165, 0.570413", \
"0.0396519, 0.0460603, 0.0522087, 0.0620349, 0.0782679, 0.105286, 0.150654, 0.227282, 0.357105, 0.577361", \
"0.0477702, 0.0551479, 0.0621175, 0.0728477, 0.0894319, 0.116541, 0.16199, 0.238673, 0.368532, 0.588812", \
"0.062625, 0.0729953, 0.0825125, 0.0965402, 0.117027, 0.147403, 0.19391, 0.270865, 0.4009, 0.621292", \
"0.0763972, 0.0919262, 0.106151, 0.12688, 0.156221, 0.197001, 0.254201, 0.33788, 0.468953, 0.689808", \
"0.0773518, 0.101112, 0.122898, 0.154585, 0.199134, 0.260022, 0.341767, 0.451624, 0.605107, 0.833495", \
"0.0585034, 0.089995, 0.11895, 0.161109, 0.220362, 0.301111, 0.408689, 0.55035, 0.73818, 0.998643");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0170947, 0.0239499, 0.031188, 0.0434238, 0.0641884, 0.0994925, 0.159526, 0.261544, 0.434835, 0.72915", \
"0.0170382, 0.0239302, 0.0311761, 0.0434222, 0.0641879, 0.099493, 0.159527, 0.261543, 0.434835, 0.72915", \
"0.0169738, 0.0238997, 0.0311622, 0.0434179, 0.0641871, 0.099493, 0.159527, 0.261543, 0.434835, 0.72915", \
"0.0173484, 0.0239899, 0.0311216, 0.0433795, 0.0641801, 0.099492, 0.159526, 0.261544, 0.434835, 0.72915", \
"0.019402, 0.0254713, 0.0322252, 0.0439343, 0.0642467, 0.099488, 0.159526, 0.261544, 0.434835, 0.72915", \
"0.0234549, 0.0297227, 0.0361611, 0.0468857, 0.0660893, 0.100048, 0.159528, 0.261544, 0.434835, 0.72915", \
"0.0350865, 0.0424519, 0.0495849, 0.0608251, 0.0788363, 0.108873, 0.163736, 0.262223, 0.434835, 0.72915", \
"0.0563672, 0.0664203, 0.075748, 0.0896363, 0.110244, 0.141563, 0.191503, 0.278617, 0.440225, 0.729188", \
"0.0936195, 0.108302, 0.121662, 0.141007, 0.168392, 0.207068, 0.263109, 0.348891, 0.490043, 0.752353", \
"0.132459, 0.15174, 0.169164, 0.194163, 0.228974, 0.276739, 0.342832, 0.437572, 0.582148, 0.820804");
                }
            }
            /* B1 negative_unate: worst of 3 states (B1@A1=0,A2=0, B1@A1=0,A2=1, B1@A1=1,A2=0); cell_rise: B1@A1=1,A2=0 at 100; cell_fall: B1@A1=1,A2=0 at 100; rise_transition: B1@A1=1,A2=0 at 100; fall_transition: B1@A1=1,A2=0 at 100 */
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0531067, 0.0686715, 0.0848125, 0.111653, 0.156508, 0.231926, 0.359353, 0.575273, 0.941672, 1.5638", \
"0.0546513, 0.070202, 0.0863922, 0.113351, 0.158384, 0.234, 0.3616, 0.577652, 0.944141, 1.56633", \
"0.0560545, 0.0715652, 0.0877523, 0.114744, 0.159855, 0.235575, 0.36328, 0.579417, 0.945967, 1.56819", \
"0.0608782, 0.0762497, 0.0923674, 0.119343, 0.164538, 0.240442, 0.368375, 0.58472, 0.95143, 1.57377", \
"0.0698391, 0.0850211, 0.101004, 0.127851, 0.172989, 0.248967, 0.377092, 0.593673, 0.960597, 1.5831", \
"0.0856047, 0.100514, 0.116324, 0.142966, 0.187906, 0.263778, 0.391958, 0.608732, 0.975893, 1.5986", \
"0.125404, 0.144315, 0.161817, 0.188174, 0.232624, 0.308018, 0.435866, 0.652587, 1.01996, 1.643", \
"0.186143, 0.213726, 0.239145, 0.276314, 0.329117, 0.405059, 0.532032, 0.748034, 1.11502, 1.73804", \
"0.281741, 0.321387, 0.358311, 0.412568, 0.489543, 0.595728, 0.739871, 0.954469, 1.31996, 1.94195", \
"0.378978, 0.42819, 0.474576, 0.543496, 0.642196, 0.778888, 0.963725, 1.21097, 1.57522, 2.19544");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.046319, 0.066225, 0.0873809, 0.123186, 0.183835, 0.28667, 0.461161, 0.757358, 1.26033, 2.11452", \
"0.0463052, 0.0662171, 0.08738, 0.123186, 0.183835, 0.28667, 0.461161, 0.757358, 1.26033, 2.11452", \
"0.0462892, 0.0662126, 0.0873787, 0.123186, 0.183835, 0.286671, 0.461161, 0.757358, 1.26033, 2.11452", \
"0.0462114, 0.0661877, 0.0873704, 0.123185, 0.183835, 0.28667, 0.461161, 0.757358, 1.26033, 2.11452", \
"0.0458504, 0.0660604, 0.0873306, 0.123178, 0.183835, 0.286671, 0.461161, 0.757358, 1.26033, 2.11452", \
"0.0491458, 0.0671793, 0.0873439, 0.123097, 0.183832, 0.28667, 0.461161, 0.757357, 1.26033, 2.11452", \
"0.0664659, 0.083336, 0.0997933, 0.130025, 0.185573, 0.286645, 0.461161, 0.757357, 1.26033, 2.11452", \
"0.0946031, 0.118193, 0.139402, 0.170453, 0.215751, 0.30154, 0.463253, 0.757357, 1.26033, 2.11452", \
"0.140337, 0.174277, 0.204057, 0.246161, 0.304767, 0.386665, 0.519118, 0.776436, 1.26032, 2.11452", \
"0.183113, 0.226604, 0.265134, 0.319508, 0.393888, 0.494551, 0.633238, 0.856366, 1.29227, 2.11451");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.011703, 0.0151097, 0.0185337, 0.0241906, 0.0336512, 0.0496069, 0.0766289, 0.122476, 0.200319, 0.332519", \
"0.0140454, 0.0174782, 0.0209399, 0.0266354, 0.0361358, 0.0521199, 0.0791616, 0.125021, 0.202872, 0.335076", \
"0.0154744, 0.0192015, 0.0226824, 0.028396, 0.0379125, 0.0539131, 0.0809666, 0.126834, 0.20469, 0.336897", \
"0.0185348, 0.0235477, 0.0277312, 0.0335717, 0.0431182, 0.0591481, 0.0862269, 0.132112, 0.20998, 0.342194", \
"0.0218077, 0.0284521, 0.0340036, 0.0415732, 0.0517557, 0.0677918, 0.0948861, 0.140787, 0.218665, 0.350887", \
"0.0249243, 0.0337284, 0.0410989, 0.0511352, 0.0645048, 0.0821626, 0.109223, 0.155113, 0.23299, 0.365213", \
"0.0276146, 0.0409682, 0.0522013, 0.0675285, 0.0878854, 0.114506, 0.149153, 0.19609, 0.273841, 0.405995", \
"0.0224429, 0.0427197, 0.0597847, 0.0831068, 0.114124, 0.154592, 0.206846, 0.274179, 0.361233, 0.492918", \
"-0.00462069, 0.0260273, 0.0519286, 0.0873866, 0.134597, 0.196211, 0.275604, 0.377255, 0.507363, 0.674542", \
"-0.0489799, -0.00911506, 0.0248912, 0.0716437, 0.134048, 0.215595, 0.320681, 0.455012, 0.626254, 0.844936");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.00830352, 0.0128811, 0.0174749, 0.0249428, 0.0373429, 0.0582517, 0.0937173, 0.153937, 0.256219, 0.429955", \
"0.00890302, 0.0130063, 0.0174753, 0.0249406, 0.0373403, 0.0582515, 0.0937165, 0.153937, 0.25622, 0.429955", \
"0.0098463, 0.0135401, 0.0176956, 0.024943, 0.0373432, 0.0582518, 0.0937173, 0.153937, 0.256219, 0.429955", \
"0.013787, 0.0162765, 0.0196578, 0.0259622, 0.0374839, 0.058252, 0.0937171, 0.153937, 0.256219, 0.429955", \
"0.0191718, 0.0221095, 0.0251126, 0.0300403, 0.0399393, 0.0588351, 0.0937156, 0.153937, 0.25622, 0.429955", \
"0.0267725, 0.0302268, 0.0337457, 0.0392277, 0.047522, 0.0635877, 0.0950733, 0.153937, 0.25622, 0.429955", \
"0.0444489, 0.0492021, 0.0539944, 0.0613835, 0.0723559, 0.0881543, 0.1125, 0.161659, 0.25682, 0.429955", \
"0.0742461, 0.0810256, 0.0879228, 0.0984979, 0.113989, 0.135957, 0.166514, 0.208719, 0.284516, 0.436979", \
"0.125234, 0.134939, 0.145005, 0.160539, 0.183238, 0.21507, 0.258623, 0.317577, 0.397316, 0.516529", \
"0.178586, 0.191006, 0.204053, 0.224265, 0.253812, 0.295139, 0.351299, 0.426523, 0.526959, 0.661721");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.002055645;
            rise_capacitance : 0.00205566;
            fall_capacitance : 0.00205563;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            /* A negative_unate: state A */
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0172253, 0.0251447, 0.0331706, 0.0463405, 0.0682004, 0.104881, 0.16685, 0.271879, 0.450139, 0.752848", \
"0.0199945, 0.0277048, 0.035685, 0.0488931, 0.0708528, 0.107647, 0.169711, 0.274809, 0.453114, 0.755851", \
"0.0221105, 0.0297044, 0.0376325, 0.0508264, 0.0728173, 0.109667, 0.171786, 0.276928, 0.455263, 0.75802", \
"0.0284068, 0.0358786, 0.0436645, 0.0567652, 0.0787527, 0.115682, 0.177916, 0.283162, 0.461576, 0.764386", \
"0.0364803, 0.0462345, 0.0540894, 0.067023, 0.0889034, 0.125827, 0.18814, 0.293497, 0.472014, 0.7749", \
"0.0473572, 0.0602206, 0.0705732, 0.08445, 0.106134, 0.142932, 0.205232, 0.310665, 0.489289, 0.792273", \
"0.0709489, 0.0907576, 0.106581, 0.127613, 0.155205, 0.192638, 0.254654, 0.359983, 0.538665, 0.841785", \
"0.108689, 0.138476, 0.162697, 0.194995, 0.237052, 0.29121, 0.36104, 0.465857, 0.644219, 0.947245", \
"0.173722, 0.216255, 0.251918, 0.300568, 0.364848, 0.447765, 0.553449, 0.688192, 0.869931, 1.17221", \
"0.244807, 0.29755, 0.342482, 0.404807, 0.488692, 0.598404, 0.738865, 0.916974, 1.14339, 1.45062");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0112945, 0.0212016, 0.0317792, 0.04974, 0.0802475, 0.132065, 0.220082, 0.369586, 0.623541, 1.05492", \
"0.0112929, 0.0212, 0.0317762, 0.0497418, 0.0802488, 0.132065, 0.220082, 0.369586, 0.623541, 1.05492", \
"0.0114016, 0.0211981, 0.0317788, 0.0497381, 0.0802483, 0.132065, 0.220081, 0.369586, 0.623541, 1.05492", \
"0.013698, 0.0217866, 0.031778, 0.0497418, 0.0802488, 0.132065, 0.220082, 0.369585, 0.623541, 1.05492", \
"0.0186908, 0.0253524, 0.0338379, 0.0501054, 0.0802481, 0.132065, 0.220082, 0.369586, 0.623541, 1.05492", \
"0.0247027, 0.03346, 0.0404824, 0.0542986, 0.0813884, 0.132065, 0.220082, 0.369586, 0.623541, 1.05492", \
"0.0390873, 0.0516518, 0.0617779, 0.0757865, 0.0966884, 0.138972, 0.220718, 0.369586, 0.623541, 1.05492", \
"0.0615355, 0.0813006, 0.0967173, 0.116925, 0.14361, 0.179878, 0.2453, 0.376319, 0.62354, 1.05492", \
"0.0969815, 0.126767, 0.151057, 0.182927, 0.223486, 0.275159, 0.343129, 0.446071, 0.654075, 1.05703", \
"0.134018, 0.171044, 0.202622, 0.245402, 0.300644, 0.369946, 0.45734, 0.571711, 0.747216, 1.10279");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0102715, 0.0137135, 0.0171622, 0.022825, 0.0322797, 0.0482162, 0.0752078, 0.121007, 0.198774, 0.330855", \
"0.0123604, 0.0160096, 0.0194818, 0.0251867, 0.0346788, 0.0506452, 0.0776568, 0.123469, 0.201244, 0.333329", \
"0.0134796, 0.0177162, 0.021189, 0.0269084, 0.0364203, 0.0524034, 0.0794271, 0.125247, 0.203027, 0.335115", \
"0.0159086, 0.0214876, 0.0259877, 0.0320365, 0.0415685, 0.0575818, 0.0846315, 0.13047, 0.208262, 0.340358", \
"0.0184488, 0.0257823, 0.0317198, 0.0396774, 0.0501809, 0.0661903, 0.0932534, 0.139107, 0.216911, 0.349015", \
"0.020702, 0.0303719, 0.0382001, 0.048689, 0.0624998, 0.0805512, 0.107569, 0.153409, 0.231211, 0.363317", \
"0.0216029, 0.0363257, 0.0482162, 0.0641268, 0.0850168, 0.112145, 0.147262, 0.194378, 0.272044, 0.404077", \
"0.0137895, 0.0361833, 0.0542838, 0.0784972, 0.110232, 0.151294, 0.204099, 0.271951, 0.359449, 0.490999", \
"-0.0165149, 0.0171018, 0.0444391, 0.0811541, 0.129396, 0.191814, 0.271836, 0.374051, 0.504706, 0.672385", \
"-0.0628566, -0.0193705, 0.0162894, 0.0644264, 0.12795, 0.210392, 0.316181, 0.451083, 0.622867, 0.842097");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.00451309, 0.00847966, 0.0127219, 0.0199503, 0.0322314, 0.0530964, 0.0885432, 0.148754, 0.251032, 0.424769", \
"0.00562172, 0.00880096, 0.0127494, 0.0199482, 0.0322313, 0.0530973, 0.0885429, 0.148754, 0.251033, 0.424769", \
"0.00660295, 0.00951444, 0.0131477, 0.0199567, 0.0322328, 0.0530974, 0.0885436, 0.148754, 0.251032, 0.424769", \
"0.00885842, 0.01248, 0.0155244, 0.0213219, 0.0324978, 0.0530974, 0.0885432, 0.148754, 0.251033, 0.424769", \
"0.0121917, 0.0167443, 0.0205698, 0.0258543, 0.0353001, 0.053864, 0.0885418, 0.148753, 0.251033, 0.424768", \
"0.0169873, 0.0228817, 0.0276834, 0.0342988, 0.0433622, 0.0589828, 0.0901209, 0.148753, 0.251033, 0.424768", \
"0.0282478, 0.0371661, 0.0442347, 0.0537258, 0.066441, 0.083565, 0.108159, 0.156892, 0.251724, 0.424768", \
"0.0475848, 0.0611442, 0.0718217, 0.085961, 0.10452, 0.128914, 0.161239, 0.204607, 0.279952, 0.432031", \
"0.0816518, 0.102027, 0.118206, 0.139598, 0.167434, 0.203457, 0.250215, 0.311456, 0.392737, 0.512175", \
"0.118569, 0.144968, 0.166241, 0.194479, 0.231209, 0.278507, 0.339334, 0.418002, 0.520826, 0.657163");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__o21ai_1") {
        area : 5.0048;
        pin ("A1") {
            direction : "input";
            capacitance : 0.001983595;
            rise_capacitance : 0.00199275;
            fall_capacitance : 0.00197444;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.00201172;
            rise_capacitance : 0.00202098;
            fall_capacitance : 0.00200246;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.00174218;
            rise_capacitance : 0.0017427;
            fall_capacitance : 0.00174166;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!A2) | (!B1)";
            /* A1 negative_unate: state A1 */
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0660132, 0.081128, 0.0969088, 0.123337, 0.167799, 0.242901, 0.370106, 0.585882, 0.952191, 1.57426", \
"0.0684242, 0.0836374, 0.0995012, 0.12603, 0.170592, 0.245777, 0.373043, 0.588862, 0.955197, 1.57728", \
"0.0703043, 0.0855421, 0.101442, 0.128022, 0.172641, 0.247879, 0.375188, 0.591036, 0.957391, 1.57949", \
"0.0759271, 0.0911632, 0.107096, 0.133751, 0.178481, 0.253841, 0.381256, 0.597185, 0.963595, 1.58573", \
"0.0850458, 0.100219, 0.116125, 0.142789, 0.187585, 0.263056, 0.390596, 0.606634, 0.973124, 1.59531", \
"0.0997367, 0.114842, 0.130691, 0.157303, 0.202086, 0.277616, 0.405269, 0.621434, 0.988034, 1.6103", \
"0.136734, 0.154209, 0.171404, 0.198142, 0.24288, 0.318396, 0.446131, 0.662471, 1.02928, 1.65173", \
"0.197466, 0.220741, 0.242787, 0.276365, 0.327213, 0.404708, 0.532625, 0.749132, 1.11616, 1.73887", \
"0.293632, 0.327996, 0.359874, 0.406818, 0.474455, 0.57177, 0.714143, 0.932819, 1.30036, 1.92346", \
"0.391406, 0.435286, 0.476248, 0.536648, 0.622815, 0.7432, 0.912144, 1.15556, 1.52694, 2.15074");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0472457, 0.0671238, 0.0882772, 0.124094, 0.184774, 0.287657, 0.46221, 0.758485, 1.26153, 2.1158", \
"0.0472476, 0.0671241, 0.0882785, 0.124094, 0.184774, 0.287657, 0.46221, 0.758485, 1.26153, 2.1158", \
"0.047248, 0.0671238, 0.0882786, 0.124095, 0.184775, 0.287657, 0.46221, 0.758485, 1.26153, 2.1158", \
"0.0472506, 0.0671238, 0.0882793, 0.124095, 0.184774, 0.287657, 0.46221, 0.758485, 1.26152, 2.1158", \
"0.0472857, 0.0671331, 0.0882821, 0.124095, 0.184774, 0.287657, 0.46221, 0.758485, 1.26153, 2.1158", \
"0.0485033, 0.0674548, 0.0883597, 0.124102, 0.184775, 0.287657, 0.46221, 0.758485, 1.26152, 2.1158", \
"0.059552, 0.0767399, 0.0954456, 0.128354, 0.18613, 0.287663, 0.46221, 0.758485, 1.26152, 2.1158", \
"0.084311, 0.103467, 0.12266, 0.153709, 0.204952, 0.297816, 0.464397, 0.758484, 1.26153, 2.1158", \
"0.132283, 0.155899, 0.178483, 0.213329, 0.267484, 0.353726, 0.501042, 0.773023, 1.26214, 2.1158", \
"0.179131, 0.208722, 0.236411, 0.277797, 0.339188, 0.431935, 0.577648, 0.825614, 1.286, 2.11672");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.02613, 0.0319608, 0.0378476, 0.0475079, 0.0635274, 0.0903478, 0.135559, 0.212069, 0.341802, 0.561991", \
"0.0283236, 0.0341744, 0.0400746, 0.0497488, 0.0657785, 0.0926063, 0.137823, 0.214335, 0.344071, 0.564261", \
"0.0298216, 0.0356822, 0.0415916, 0.0512757, 0.0673139, 0.0941482, 0.139369, 0.215884, 0.345622, 0.565813", \
"0.0340752, 0.0399145, 0.0458372, 0.0555472, 0.0716129, 0.0984686, 0.143704, 0.22023, 0.349973, 0.570168", \
"0.0402588, 0.0465798, 0.0526536, 0.0623829, 0.0784946, 0.105395, 0.150664, 0.227211, 0.356969, 0.577173", \
"0.0482999, 0.0556249, 0.0625414, 0.0731973, 0.0896917, 0.116687, 0.162033, 0.238633, 0.368426, 0.588651", \
"0.0628104, 0.0732058, 0.0827351, 0.0967659, 0.11723, 0.147555, 0.19399, 0.270855, 0.40082, 0.621154", \
"0.0757979, 0.0914833, 0.105813, 0.126661, 0.156118, 0.19699, 0.254222, 0.337882, 0.468893, 0.689687", \
"0.0749997, 0.099215, 0.121322, 0.153364, 0.198267, 0.259469, 0.341465, 0.45148, 0.605015, 0.83339", \
"0.0539394, 0.0862649, 0.115811, 0.158626, 0.21853, 0.299858, 0.407905, 0.54991, 0.737953, 0.998493");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0157066, 0.0225431, 0.0297805, 0.04203, 0.062823, 0.0981642, 0.158225, 0.260253, 0.433539, 0.727837", \
"0.0156817, 0.0225279, 0.0297772, 0.0420279, 0.0628211, 0.0981639, 0.158226, 0.260253, 0.433539, 0.727837", \
"0.0156505, 0.0225116, 0.0297695, 0.0420246, 0.0628194, 0.0981632, 0.158226, 0.260253, 0.433539, 0.727836", \
"0.0159717, 0.0226084, 0.0297579, 0.0420127, 0.0628191, 0.0981639, 0.158226, 0.260253, 0.433539, 0.727837", \
"0.017985, 0.0240738, 0.0308258, 0.0425491, 0.0628851, 0.0981632, 0.158226, 0.260253, 0.433539, 0.727837", \
"0.0219756, 0.0282767, 0.0347406, 0.0454897, 0.0647182, 0.0987089, 0.158227, 0.260253, 0.433539, 0.727836", \
"0.0334552, 0.0408899, 0.0480799, 0.0593707, 0.077437, 0.107511, 0.162399, 0.260916, 0.433539, 0.727837", \
"0.0544972, 0.0646753, 0.0740952, 0.0880833, 0.108777, 0.140162, 0.190152, 0.277274, 0.438893, 0.72787", \
"0.0916604, 0.106448, 0.1199, 0.139358, 0.166853, 0.205617, 0.261713, 0.34753, 0.488692, 0.750989", \
"0.130941, 0.15019, 0.167611, 0.192631, 0.227484, 0.275299, 0.34143, 0.436194, 0.580785, 0.819435");
                }
            }
            /* A2 negative_unate: state A2 */
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0555911, 0.0708774, 0.0867585, 0.113281, 0.157821, 0.232979, 0.360223, 0.576029, 0.942362, 1.56446", \
"0.0571298, 0.0725539, 0.0885568, 0.115226, 0.159909, 0.235188, 0.362521, 0.578386, 0.944757, 1.56687", \
"0.0585112, 0.0739737, 0.0900251, 0.116766, 0.161532, 0.236887, 0.36428, 0.580188, 0.946587, 1.56872", \
"0.0632615, 0.0787064, 0.0947995, 0.121643, 0.166565, 0.242092, 0.369637, 0.585659, 0.952136, 1.57432", \
"0.0721261, 0.0874427, 0.103482, 0.130326, 0.175331, 0.251012, 0.378732, 0.594907, 0.961498, 1.58376", \
"0.0877467, 0.102862, 0.118765, 0.145482, 0.190429, 0.266162, 0.394022, 0.610365, 0.977104, 1.59948", \
"0.128024, 0.146758, 0.164141, 0.190617, 0.235169, 0.310617, 0.438401, 0.65486, 1.02181, 1.64439", \
"0.189923, 0.217126, 0.242268, 0.279132, 0.331649, 0.407594, 0.534647, 0.750649, 1.11745, 1.7401", \
"0.287129, 0.326193, 0.362654, 0.416374, 0.492809, 0.598529, 0.742321, 0.957003, 1.32255, 1.94446", \
"0.38544, 0.434047, 0.479902, 0.548142, 0.6461, 0.782113, 0.966425, 1.21332, 1.57765, 2.19794");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0472378, 0.0671218, 0.0882766, 0.124094, 0.184775, 0.287657, 0.462211, 0.758485, 1.26153, 2.1158", \
"0.0472292, 0.0671196, 0.0882772, 0.124094, 0.184775, 0.287658, 0.46221, 0.758485, 1.26153, 2.1158", \
"0.0472253, 0.0671185, 0.0882766, 0.124095, 0.184775, 0.287658, 0.462211, 0.758485, 1.26153, 2.1158", \
"0.0472039, 0.067113, 0.0882748, 0.124095, 0.184774, 0.287658, 0.462211, 0.758485, 1.26153, 2.1158", \
"0.0470137, 0.0670664, 0.0882629, 0.124094, 0.184775, 0.287658, 0.462211, 0.758485, 1.26153, 2.1158", \
"0.0499692, 0.0680989, 0.0883325, 0.124066, 0.184775, 0.287657, 0.462211, 0.758485, 1.26153, 2.1158", \
"0.0670186, 0.0837773, 0.100404, 0.130792, 0.186501, 0.28765, 0.462211, 0.758485, 1.26153, 2.1158", \
"0.0952863, 0.118788, 0.139908, 0.17082, 0.216367, 0.302379, 0.464291, 0.758484, 1.26153, 2.1158", \
"0.141517, 0.175379, 0.205064, 0.247041, 0.305483, 0.387195, 0.519981, 0.777497, 1.26153, 2.1158", \
"0.184329, 0.228111, 0.266674, 0.320964, 0.395179, 0.495622, 0.634019, 0.857422, 1.29344, 2.1158");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.02066, 0.0262631, 0.0319037, 0.0412667, 0.0569665, 0.0834879, 0.128438, 0.204728, 0.334278, 0.554313", \
"0.0227195, 0.028458, 0.0341829, 0.0436123, 0.0593742, 0.0859385, 0.130917, 0.207224, 0.336785, 0.556827", \
"0.0241247, 0.0299148, 0.0356862, 0.045156, 0.0609516, 0.0875433, 0.13254, 0.208859, 0.338427, 0.558473", \
"0.0278445, 0.0339503, 0.0398143, 0.0493862, 0.0652633, 0.0919213, 0.136967, 0.213318, 0.342906, 0.562965", \
"0.0324023, 0.0395774, 0.0461515, 0.056053, 0.0720592, 0.0988177, 0.14394, 0.220344, 0.349966, 0.570045", \
"0.0377217, 0.0466229, 0.0544648, 0.0659368, 0.0830341, 0.109986, 0.155246, 0.231747, 0.361433, 0.581553", \
"0.0452298, 0.0585507, 0.0700326, 0.0860947, 0.108323, 0.139888, 0.186938, 0.263814, 0.393748, 0.614026", \
"0.0465136, 0.0672316, 0.08489, 0.109284, 0.142168, 0.185994, 0.245338, 0.330274, 0.461594, 0.682428", \
"0.0267323, 0.0595606, 0.0872403, 0.125135, 0.175664, 0.241884, 0.32804, 0.441143, 0.596561, 0.825833", \
"-0.0126713, 0.031711, 0.0689977, 0.119894, 0.187523, 0.275719, 0.389525, 0.536099, 0.727427, 0.989924");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.00996476, 0.0167117, 0.0239472, 0.0362092, 0.0570244, 0.0923688, 0.152397, 0.254358, 0.427549, 0.721736", \
"0.00997918, 0.016725, 0.0239429, 0.036205, 0.0570226, 0.0923679, 0.152398, 0.254358, 0.42755, 0.721736", \
"0.0100386, 0.0167383, 0.0239448, 0.0362078, 0.057024, 0.0923672, 0.152398, 0.254358, 0.427549, 0.721736", \
"0.011112, 0.0172127, 0.024109, 0.036223, 0.0570229, 0.0923674, 0.152398, 0.254358, 0.427549, 0.721736", \
"0.0137865, 0.0196282, 0.0258331, 0.0371631, 0.0572256, 0.0923685, 0.152398, 0.254358, 0.427549, 0.721736", \
"0.0182426, 0.0243509, 0.030632, 0.0409834, 0.059559, 0.0931367, 0.152399, 0.254358, 0.427549, 0.721736", \
"0.0300219, 0.0376382, 0.0448122, 0.0559239, 0.0736487, 0.103032, 0.157112, 0.255153, 0.42755, 0.721736", \
"0.0513675, 0.061881, 0.0714436, 0.0854385, 0.105928, 0.136882, 0.186322, 0.27236, 0.433235, 0.721785", \
"0.0907393, 0.105109, 0.118374, 0.137641, 0.164877, 0.203252, 0.258815, 0.343985, 0.484258, 0.74549", \
"0.134523, 0.151769, 0.168184, 0.192318, 0.226438, 0.273627, 0.339148, 0.433266, 0.577159, 0.81487");
                }
            }
            /* B1 negative_unate: worst of 3 states (B1@A1=0,A2=1, B1@A1=1,A2=0, B1@A1=1,A2=1); cell_rise: B1@A1=1,A2=0 at 100; cell_fall: B1@A1=1,A2=0 at 100; rise_transition: B1@A1=1,A2=0 at 100; fall_transition: B1@A1=1,A2=0 at 100 */
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0247248, 0.0361907, 0.0476692, 0.0664001, 0.0974355, 0.149519, 0.237533, 0.386725, 0.639954, 1.06998", \
"0.0270895, 0.0383704, 0.0498915, 0.0687804, 0.100021, 0.152281, 0.240427, 0.38971, 0.642998, 1.07306", \
"0.0289961, 0.0401295, 0.0516287, 0.070561, 0.101896, 0.154262, 0.242491, 0.391835, 0.645163, 1.07525", \
"0.0350365, 0.0458076, 0.0571537, 0.0760624, 0.107526, 0.160102, 0.248535, 0.398034, 0.651471, 1.08163", \
"0.045097, 0.0559358, 0.0670331, 0.0857565, 0.117194, 0.169908, 0.258556, 0.408259, 0.66185, 1.09211", \
"0.0584269, 0.0725031, 0.084169, 0.102594, 0.133815, 0.186495, 0.275283, 0.4252, 0.678992, 1.10941", \
"0.0874395, 0.108829, 0.126501, 0.150513, 0.182942, 0.235176, 0.323797, 0.473845, 0.727924, 1.15864", \
"0.132991, 0.165367, 0.192364, 0.228917, 0.277187, 0.340225, 0.428935, 0.578538, 0.832535, 1.26343", \
"0.209069, 0.255745, 0.29585, 0.351166, 0.424816, 0.520507, 0.643521, 0.803441, 1.05657, 1.48698", \
"0.290497, 0.348501, 0.399217, 0.470443, 0.566961, 0.693661, 0.856541, 1.06444, 1.33429, 1.76377");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0320048, 0.047389, 0.0632871, 0.089639, 0.133577, 0.207483, 0.332651, 0.545172, 0.906167, 1.51939", \
"0.0320036, 0.0473901, 0.0632894, 0.0896422, 0.133579, 0.207483, 0.332652, 0.545173, 0.906168, 1.51939", \
"0.0320066, 0.0473909, 0.0632907, 0.0896431, 0.13358, 0.207484, 0.332654, 0.545174, 0.906169, 1.51939", \
"0.0326573, 0.0473926, 0.0632932, 0.0896456, 0.133582, 0.207486, 0.332655, 0.545176, 0.906172, 1.51939", \
"0.0365672, 0.0490338, 0.0635795, 0.0896493, 0.133585, 0.20749, 0.332659, 0.54518, 0.906175, 1.5194", \
"0.045751, 0.0554561, 0.0678752, 0.0910636, 0.133593, 0.207497, 0.332666, 0.545186, 0.906182, 1.5194", \
"0.0722999, 0.0813528, 0.0902791, 0.107641, 0.142364, 0.209178, 0.332683, 0.545203, 0.906199, 1.51942", \
"0.113036, 0.126, 0.13871, 0.158003, 0.186533, 0.23874, 0.343999, 0.545492, 0.90623, 1.51945", \
"0.174868, 0.194891, 0.214557, 0.243491, 0.284188, 0.340774, 0.424302, 0.589199, 0.914438, 1.51951", \
"0.234195, 0.259422, 0.285468, 0.324581, 0.379338, 0.452994, 0.552099, 0.695444, 0.976955, 1.53168");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.02093, 0.0268998, 0.0328697, 0.0426068, 0.0586871, 0.0855508, 0.130791, 0.207318, 0.337063, 0.557258", \
"0.0230571, 0.0290379, 0.0350285, 0.044794, 0.0609018, 0.0877884, 0.133045, 0.209583, 0.339335, 0.559534", \
"0.0246518, 0.0306165, 0.036613, 0.046392, 0.062516, 0.0894167, 0.134684, 0.211229, 0.340986, 0.561188", \
"0.0296852, 0.0353889, 0.0413451, 0.0511339, 0.0672888, 0.0942214, 0.139514, 0.216078, 0.345846, 0.566056", \
"0.036524, 0.0433397, 0.0494537, 0.0590959, 0.0752412, 0.102199, 0.147518, 0.224103, 0.353886, 0.574106", \
"0.0443236, 0.0530058, 0.0608432, 0.0722034, 0.0885568, 0.115466, 0.16079, 0.237386, 0.36718, 0.587407", \
"0.056731, 0.0693996, 0.0808807, 0.0974948, 0.120869, 0.153082, 0.198873, 0.27536, 0.405099, 0.625299", \
"0.065637, 0.0842852, 0.101259, 0.125866, 0.160438, 0.207781, 0.271536, 0.356822, 0.486076, 0.705988", \
"0.0589328, 0.0863673, 0.111478, 0.148017, 0.199464, 0.269865, 0.364188, 0.488987, 0.6535, 0.878524", \
"0.0327983, 0.0681806, 0.100669, 0.148074, 0.215023, 0.306848, 0.429888, 0.592203, 0.804762, 1.08318");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0156916, 0.0225412, 0.0297799, 0.0420298, 0.0628225, 0.0981644, 0.158226, 0.260253, 0.433539, 0.727837", \
"0.0155537, 0.0224942, 0.0297642, 0.0420242, 0.0628193, 0.0981631, 0.158226, 0.260254, 0.433539, 0.727837", \
"0.0153556, 0.0224056, 0.0297329, 0.0420142, 0.0628202, 0.0981633, 0.158225, 0.260254, 0.433539, 0.727837", \
"0.0164446, 0.02273, 0.0296852, 0.0419348, 0.0628111, 0.0981638, 0.158226, 0.260253, 0.433539, 0.727837", \
"0.0202425, 0.0259318, 0.0320079, 0.043016, 0.0628613, 0.0981567, 0.158226, 0.260253, 0.433539, 0.727837", \
"0.0253304, 0.0326102, 0.0392269, 0.048762, 0.0663195, 0.0989229, 0.158222, 0.260253, 0.433539, 0.727837", \
"0.0385553, 0.048463, 0.0571555, 0.0696687, 0.087635, 0.114485, 0.165183, 0.260869, 0.433539, 0.727837", \
"0.0611126, 0.0757178, 0.0882192, 0.105669, 0.129726, 0.163037, 0.210028, 0.288474, 0.441401, 0.727837", \
"0.0988274, 0.120928, 0.139681, 0.165501, 0.200247, 0.24661, 0.309018, 0.395068, 0.522315, 0.764627", \
"0.137902, 0.167125, 0.191802, 0.225646, 0.270921, 0.330634, 0.409301, 0.514426, 0.658962, 0.874023");
                }
            }
        }
    }
}
