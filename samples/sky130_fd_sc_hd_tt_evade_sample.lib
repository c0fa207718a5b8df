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


    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.00205586;
            rise_capacitance : 0.00205621;
            fall_capacitance : 0.00205551;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00201252;
            rise_capacitance : 0.00202131;
            fall_capacitance : 0.00200373;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            /* A negative_unate: state A */
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0197624, 0.0278827, 0.0360021, 0.0492222, 0.0710948, 0.107775, 0.169742, 0.274768, 0.453026, 0.755733", \
"0.0223356, 0.0303044, 0.0384434, 0.0517711, 0.0737903, 0.110599, 0.172661, 0.277754, 0.456054, 0.758787", \
"0.0243438, 0.0321955, 0.04031, 0.0536662, 0.0757523, 0.112636, 0.174758, 0.279894, 0.458223, 0.760975", \
"0.0305803, 0.0381368, 0.0461217, 0.0594448, 0.0816144, 0.118646, 0.180913, 0.286161, 0.464569, 0.767371", \
"0.0394299, 0.0485167, 0.0562931, 0.069455, 0.0915853, 0.128704, 0.19112, 0.296512, 0.47503, 0.777909", \
"0.0511619, 0.0630756, 0.0730034, 0.0866215, 0.108554, 0.14562, 0.20812, 0.313657, 0.492314, 0.795299", \
"0.0766329, 0.0948968, 0.109976, 0.130386, 0.157512, 0.19491, 0.257213, 0.362794, 0.541627, 0.844807", \
"0.116826, 0.144483, 0.167591, 0.198895, 0.240151, 0.293719, 0.363162, 0.468265, 0.646918, 0.950149", \
"0.18424, 0.224295, 0.258597, 0.30594, 0.369075, 0.45108, 0.556099, 0.690393, 0.872154, 1.17476", \
"0.256262, 0.306484, 0.35004, 0.41101, 0.493638, 0.602281, 0.741918, 0.919443, 1.14548, 1.45279");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0139736, 0.0238637, 0.0344383, 0.0524051, 0.0829114, 0.134727, 0.222744, 0.372247, 0.626203, 1.05758", \
"0.0139719, 0.0238683, 0.0344446, 0.0524021, 0.0829105, 0.134727, 0.222744, 0.372247, 0.626203, 1.05758", \
"0.0139792, 0.0238648, 0.0344389, 0.0524055, 0.0829113, 0.134727, 0.222744, 0.372248, 0.626203, 1.05758", \
"0.0155889, 0.0241049, 0.0344433, 0.0524044, 0.08291, 0.134727, 0.222743, 0.372248, 0.626203, 1.05758", \
"0.0204913, 0.0272133, 0.0359785, 0.0525515, 0.08291, 0.134728, 0.222744, 0.372247, 0.626203, 1.05758", \
"0.0273172, 0.0352776, 0.0421752, 0.0563183, 0.0837513, 0.134726, 0.222743, 0.372248, 0.626203, 1.05758", \
"0.043126, 0.0544356, 0.0639752, 0.0774988, 0.0984397, 0.141085, 0.223229, 0.372247, 0.626203, 1.05758", \
"0.068265, 0.0859464, 0.100316, 0.119637, 0.145632, 0.18146, 0.247219, 0.37862, 0.626203, 1.05758", \
"0.107714, 0.134788, 0.15746, 0.187789, 0.22705, 0.277731, 0.344983, 0.447881, 0.65621, 1.05956", \
"0.14805, 0.182279, 0.21199, 0.25279, 0.306177, 0.373948, 0.460182, 0.573718, 0.749119, 1.10497");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0159644, 0.0216105, 0.0273115, 0.0367189, 0.0524532, 0.078995, 0.123958, 0.200255, 0.329809, 0.549847", \
"0.0178459, 0.0235332, 0.0293003, 0.0387872, 0.0545929, 0.0811877, 0.126186, 0.202505, 0.332072, 0.552119", \
"0.0193274, 0.0249976, 0.0307862, 0.0403113, 0.0561567, 0.0827847, 0.127806, 0.20414, 0.333717, 0.553769", \
"0.0229618, 0.0295338, 0.0353107, 0.0448816, 0.0608025, 0.0875041, 0.132582, 0.208956, 0.338558, 0.558625", \
"0.0269344, 0.0354037, 0.0426191, 0.0526569, 0.0686027, 0.0953661, 0.140508, 0.21693, 0.346566, 0.566656", \
"0.0310384, 0.041985, 0.051302, 0.0642146, 0.081752, 0.108498, 0.153673, 0.230139, 0.359812, 0.579928", \
"0.0356452, 0.0519191, 0.0657252, 0.0847911, 0.110539, 0.144873, 0.191576, 0.267958, 0.397618, 0.617744", \
"0.0331271, 0.0572971, 0.077848, 0.106222, 0.144427, 0.195043, 0.261589, 0.349128, 0.478444, 0.698311", \
"0.0109214, 0.0463024, 0.0765611, 0.118562, 0.175344, 0.250585, 0.349052, 0.477272, 0.644515, 0.870719", \
"-0.0274155, 0.0177453, 0.0565456, 0.110634, 0.184138, 0.281985, 0.410249, 0.576902, 0.792976, 1.07417");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0103814, 0.0171456, 0.024363, 0.0366204, 0.057431, 0.0927701, 0.152799, 0.254757, 0.427947, 0.722134", \
"0.0103959, 0.0171429, 0.0243633, 0.0366215, 0.0574317, 0.0927716, 0.152798, 0.254757, 0.427948, 0.722134", \
"0.0109472, 0.0171414, 0.024363, 0.0366219, 0.0574314, 0.0927721, 0.152798, 0.254757, 0.427947, 0.722134", \
"0.0137341, 0.0188242, 0.0250966, 0.0366603, 0.0574303, 0.0927719, 0.152799, 0.254757, 0.427947, 0.722134", \
"0.0172242, 0.0236741, 0.0289623, 0.038969, 0.0579486, 0.092772, 0.152798, 0.254756, 0.427947, 0.722134", \
"0.0226497, 0.0301679, 0.0368732, 0.046417, 0.0626997, 0.0942123, 0.152798, 0.254756, 0.427947, 0.722134", \
"0.0358518, 0.0463541, 0.0552604, 0.067872, 0.0858165, 0.112004, 0.161188, 0.255715, 0.427947, 0.722134", \
"0.0578162, 0.0734399, 0.0863973, 0.10414, 0.128292, 0.161527, 0.208414, 0.285226, 0.436682, 0.722134", \
"0.0950015, 0.118045, 0.137304, 0.163579, 0.198655, 0.245167, 0.307541, 0.393419, 0.519795, 0.760388", \
"0.134294, 0.16378, 0.188663, 0.222813, 0.268497, 0.328612, 0.407536, 0.51272, 0.657149, 0.871312");
                }
            }
            /* B negative_unate: state B */
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0283143, 0.0358138, 0.0435693, 0.0564992, 0.0781883, 0.11477, 0.176693, 0.281707, 0.459968, 0.762683", \
"0.0309046, 0.038452, 0.0462615, 0.0592572, 0.0810129, 0.117651, 0.179616, 0.284659, 0.462938, 0.765664", \
"0.0328771, 0.0404355, 0.0482632, 0.0612881, 0.0830799, 0.119753, 0.181745, 0.286808, 0.4651, 0.767834", \
"0.0389527, 0.046477, 0.0543077, 0.067367, 0.0892217, 0.125969, 0.188029, 0.293143, 0.471471, 0.774229", \
"0.0494384, 0.0568336, 0.0646144, 0.0776475, 0.0995195, 0.136324, 0.198456, 0.303637, 0.482015, 0.784807", \
"0.064765, 0.0738593, 0.0820476, 0.0949804, 0.116787, 0.153585, 0.215763, 0.321009, 0.499449, 0.802288", \
"0.0982044, 0.111906, 0.124249, 0.141963, 0.166662, 0.203321, 0.265388, 0.370636, 0.54914, 0.852055", \
"0.150327, 0.171213, 0.190088, 0.217113, 0.254454, 0.304719, 0.371736, 0.476637, 0.654963, 0.957834", \
"0.233865, 0.264861, 0.293279, 0.334394, 0.391549, 0.468331, 0.569115, 0.700148, 0.8807, 1.183", \
"0.319464, 0.358835, 0.395321, 0.448701, 0.523807, 0.625605, 0.759517, 0.932561, 1.15523, 1.46135");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0205957, 0.0305592, 0.0411823, 0.0592066, 0.0897908, 0.141701, 0.229823, 0.379437, 0.633504, 1.06499", \
"0.0205925, 0.0305576, 0.0411784, 0.0592049, 0.0897901, 0.141701, 0.229823, 0.379437, 0.633504, 1.06499", \
"0.0205912, 0.0305549, 0.0411832, 0.0592065, 0.089792, 0.141702, 0.229822, 0.379437, 0.633504, 1.06499", \
"0.0206808, 0.0305572, 0.0411811, 0.0592068, 0.0897918, 0.141701, 0.229822, 0.379437, 0.633504, 1.06499", \
"0.0232898, 0.0318803, 0.0416539, 0.0592082, 0.089792, 0.141702, 0.229823, 0.379437, 0.633504, 1.06499", \
"0.0302556, 0.037607, 0.0460044, 0.0615468, 0.0901367, 0.141702, 0.229823, 0.379437, 0.633504, 1.06499", \
"0.0466725, 0.0571838, 0.0664398, 0.079641, 0.10245, 0.146755, 0.230082, 0.379437, 0.633504, 1.06499", \
"0.0740006, 0.0899345, 0.103473, 0.122222, 0.147946, 0.18425, 0.252095, 0.385051, 0.633504, 1.06499", \
"0.116101, 0.141302, 0.162666, 0.191714, 0.230019, 0.280197, 0.34732, 0.451887, 0.662122, 1.06674", \
"0.15604, 0.189654, 0.218525, 0.258099, 0.310173, 0.376956, 0.462693, 0.576116, 0.753274, 1.11103");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0195005, 0.0250032, 0.0306189, 0.0399566, 0.0556416, 0.0821522, 0.127096, 0.203381, 0.332929, 0.552963", \
"0.0214346, 0.0270058, 0.0326822, 0.0420851, 0.057824, 0.0843743, 0.129344, 0.205646, 0.335204, 0.555244", \
"0.0227908, 0.0283808, 0.0340841, 0.0435212, 0.0592926, 0.085868, 0.130855, 0.207168, 0.336733, 0.556778", \
"0.026339, 0.0323278, 0.0380844, 0.0475884, 0.0634367, 0.0900779, 0.135113, 0.211459, 0.341044, 0.561101", \
"0.0307916, 0.0377894, 0.0442966, 0.0541919, 0.0701388, 0.0968762, 0.141989, 0.218389, 0.34801, 0.568089", \
"0.0360193, 0.0447473, 0.052507, 0.0639405, 0.0810842, 0.107993, 0.153239, 0.229736, 0.359424, 0.579545", \
"0.0433567, 0.0565763, 0.0679808, 0.0839709, 0.106179, 0.137788, 0.184903, 0.261759, 0.391692, 0.611974", \
"0.0444898, 0.06517, 0.0827973, 0.10714, 0.139958, 0.183755, 0.243149, 0.328183, 0.459521, 0.680349", \
"0.0257834, 0.0581559, 0.085602, 0.123297, 0.173664, 0.239745, 0.325806, 0.438913, 0.594416, 0.823767", \
"-0.00998904, 0.0327821, 0.0691735, 0.11927, 0.186279, 0.27404, 0.387547, 0.53394, 0.725235, 0.987801");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0103927, 0.0171404, 0.0243664, 0.0366217, 0.0574315, 0.0927708, 0.152798, 0.254756, 0.427946, 0.722134", \
"0.0104189, 0.0171424, 0.0243666, 0.0366212, 0.0574307, 0.0927718, 0.152797, 0.254757, 0.427947, 0.722134", \
"0.0105328, 0.0171608, 0.0243698, 0.0366212, 0.0574303, 0.0927719, 0.152798, 0.254757, 0.427946, 0.722133", \
"0.0118858, 0.0179022, 0.0246995, 0.0366522, 0.0574318, 0.0927713, 0.152798, 0.254757, 0.427946, 0.722134", \
"0.0146976, 0.0206129, 0.0267066, 0.0378737, 0.0577745, 0.092771, 0.152798, 0.254756, 0.427946, 0.722134", \
"0.0192745, 0.0254986, 0.0317892, 0.0420853, 0.0603981, 0.0937367, 0.1528, 0.254757, 0.427946, 0.722133", \
"0.0312352, 0.0389764, 0.0462272, 0.0573891, 0.075054, 0.10421, 0.157921, 0.25568, 0.427947, 0.722134", \
"0.0528116, 0.0633828, 0.072986, 0.0870428, 0.107595, 0.13853, 0.187786, 0.273417, 0.433905, 0.722204", \
"0.0919145, 0.106358, 0.119703, 0.139078, 0.16644, 0.204943, 0.26057, 0.345629, 0.485574, 0.746338", \
"0.133757, 0.151509, 0.168287, 0.192831, 0.227362, 0.27492, 0.340725, 0.434985, 0.578789, 0.816171");
                }
            }
        }
    }


    cell ("sky130_fd_sc_hd__xor2_1") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
            capacitance : 0.00383524;
            rise_capacitance : 0.00385016;
            fall_capacitance : 0.00382032;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00333653;
            rise_capacitance : 0.00331793;
            fall_capacitance : 0.00335513;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            /* A positive_unate: state A@B=0 (!B) */
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "!B";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0538907, 0.0699654, 0.0864675, 0.113679, 0.15883, 0.234421, 0.361918, 0.577854, 0.944251, 1.56638", \
"0.0562775, 0.0723203, 0.088791, 0.115986, 0.161151, 0.236772, 0.364294, 0.58024, 0.946638, 1.56876", \
"0.0580006, 0.0740019, 0.0904384, 0.117609, 0.16278, 0.238431, 0.365983, 0.581951, 0.94836, 1.57049", \
"0.0629517, 0.0787958, 0.0951375, 0.122251, 0.16745, 0.243207, 0.370884, 0.58695, 0.953421, 1.57559", \
"0.0704379, 0.0861352, 0.102401, 0.129465, 0.174682, 0.250548, 0.378385, 0.594599, 0.961174, 1.5834", \
"0.0800664, 0.0956043, 0.111775, 0.138764, 0.183949, 0.259864, 0.387834, 0.604209, 0.970921, 1.59324", \
"0.0975898, 0.112893, 0.12893, 0.155781, 0.20085, 0.276728, 0.404788, 0.621361, 0.988301, 1.61081", \
"0.116257, 0.131366, 0.147205, 0.173857, 0.218753, 0.294511, 0.422535, 0.639186, 1.0063, 1.62902", \
"0.12628, 0.141852, 0.157528, 0.183878, 0.228478, 0.30398, 0.431836, 0.648444, 1.01562, 1.63849", \
"0.115802, 0.133049, 0.149033, 0.175204, 0.219495, 0.294731, 0.422371, 0.638832, 1.00598, 1.62889");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0329593, 0.0529415, 0.0740897, 0.10982, 0.170342, 0.27301, 0.447308, 0.743305, 1.24606, 2.10004", \
"0.0329567, 0.0529384, 0.0740889, 0.10982, 0.170341, 0.273009, 0.447308, 0.743306, 1.24606, 2.10004", \
"0.0329557, 0.0529392, 0.0740894, 0.10982, 0.170341, 0.27301, 0.447308, 0.743305, 1.24606, 2.10004", \
"0.0329405, 0.0529317, 0.0740861, 0.10982, 0.170341, 0.273009, 0.447308, 0.743305, 1.24606, 2.10004", \
"0.032871, 0.0528994, 0.0740737, 0.109817, 0.170341, 0.273008, 0.447307, 0.743305, 1.24606, 2.10004", \
"0.0329209, 0.0528923, 0.0740507, 0.109809, 0.170344, 0.273011, 0.447309, 0.743306, 1.24606, 2.10004", \
"0.0331252, 0.0529187, 0.0741093, 0.109916, 0.170412, 0.273042, 0.447325, 0.743314, 1.24606, 2.10004", \
"0.0344798, 0.0535248, 0.074393, 0.110042, 0.17051, 0.273192, 0.447429, 0.743363, 1.24608, 2.10005", \
"0.0391007, 0.0561663, 0.0758264, 0.110682, 0.170896, 0.273416, 0.447564, 0.743538, 1.2462, 2.10009", \
"0.0450329, 0.0610377, 0.0790575, 0.112208, 0.171485, 0.273789, 0.447879, 0.743665, 1.24635, 2.1002");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0897121, 0.0969211, 0.103147, 0.112028, 0.124814, 0.143759, 0.172942, 0.219836, 0.297878, 0.429679", \
"0.0919532, 0.0991539, 0.10538, 0.114264, 0.127055, 0.146006, 0.175195, 0.222096, 0.300145, 0.431962", \
"0.0937874, 0.10098, 0.107203, 0.116086, 0.128878, 0.14783, 0.177021, 0.223922, 0.301973, 0.433798", \
"0.0994008, 0.106573, 0.112786, 0.121665, 0.134457, 0.153413, 0.182605, 0.229507, 0.307559, 0.4394", \
"0.108554, 0.1157, 0.121901, 0.130779, 0.14358, 0.162543, 0.191741, 0.238646, 0.316699, 0.448564", \
"0.123246, 0.130356, 0.136548, 0.145437, 0.158268, 0.177263, 0.206481, 0.253397, 0.331456, 0.463358", \
"0.161618, 0.169086, 0.175542, 0.184719, 0.197827, 0.217047, 0.246409, 0.293392, 0.371477, 0.503459", \
"0.224892, 0.233319, 0.240542, 0.25077, 0.265198, 0.285859, 0.316554, 0.364596, 0.443032, 0.57507", \
"0.325708, 0.336053, 0.344802, 0.356996, 0.373758, 0.396904, 0.42989, 0.479498, 0.558918, 0.691788", \
"0.427332, 0.439357, 0.449501, 0.463598, 0.482844, 0.508849, 0.544551, 0.596251, 0.676668, 0.809516");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0156081, 0.0204803, 0.0252696, 0.0328678, 0.0449776, 0.0646854, 0.0978891, 0.15545, 0.255717, 0.42854", \
"0.015602, 0.0204817, 0.0252716, 0.0328764, 0.0449879, 0.0646918, 0.0978977, 0.155461, 0.255734, 0.42856", \
"0.0155983, 0.0204837, 0.0252698, 0.032874, 0.0449887, 0.0646922, 0.0978992, 0.155465, 0.255738, 0.428566", \
"0.0156049, 0.0204879, 0.0252752, 0.0328765, 0.0449902, 0.0646954, 0.0979024, 0.155468, 0.255743, 0.428574", \
"0.0156156, 0.0205011, 0.0252938, 0.0328886, 0.0449921, 0.064697, 0.0979026, 0.155469, 0.255744, 0.428576", \
"0.01565, 0.0205582, 0.0253473, 0.0329329, 0.0450143, 0.0646966, 0.0978975, 0.155465, 0.255744, 0.428577", \
"0.0171418, 0.0219987, 0.0266504, 0.0340023, 0.0457894, 0.0651973, 0.0981812, 0.155596, 0.255788, 0.428585", \
"0.0207403, 0.0258954, 0.0307918, 0.0383946, 0.0503394, 0.069624, 0.102113, 0.158357, 0.257181, 0.428909", \
"0.0281029, 0.0339958, 0.0393453, 0.0473265, 0.0593433, 0.0781418, 0.109287, 0.163704, 0.260878, 0.431457", \
"0.0349364, 0.0416246, 0.0476453, 0.0564705, 0.0692272, 0.088087, 0.11819, 0.170352, 0.264575, 0.433179");
                }
            }
            /* A negative_unate: state A@B=1 (B) */
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.067053, 0.0820765, 0.0977976, 0.124161, 0.168556, 0.243592, 0.370737, 0.586461, 0.952724, 1.57475", \
"0.0694717, 0.0845804, 0.10038, 0.126842, 0.171337, 0.246458, 0.373667, 0.589435, 0.955727, 1.57777", \
"0.0713552, 0.0864835, 0.102315, 0.128824, 0.173375, 0.248549, 0.3758, 0.591599, 0.957911, 1.57997", \
"0.0770459, 0.0921631, 0.10802, 0.134597, 0.179253, 0.254546, 0.381903, 0.597782, 0.964149, 1.58624", \
"0.0862986, 0.101351, 0.117178, 0.143758, 0.188474, 0.263875, 0.391356, 0.607343, 0.973791, 1.59594", \
"0.101104, 0.116097, 0.13187, 0.158397, 0.203099, 0.278555, 0.406146, 0.62226, 0.988818, 1.61105", \
"0.138181, 0.155554, 0.172648, 0.199342, 0.244003, 0.319446, 0.447118, 0.663405, 1.03017, 1.65258", \
"0.198695, 0.221963, 0.243995, 0.277545, 0.32835, 0.405784, 0.533648, 0.750109, 1.1171, 1.73977", \
"0.293479, 0.328171, 0.360273, 0.40744, 0.475256, 0.572681, 0.715093, 0.93376, 1.3013, 1.92438", \
"0.3889, 0.433513, 0.475014, 0.536011, 0.622742, 0.743568, 0.912786, 1.15635, 1.52778, 2.1516");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0465179, 0.0665163, 0.0877396, 0.123611, 0.184318, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.0465216, 0.0665181, 0.0877391, 0.12361, 0.184318, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.0465228, 0.0665169, 0.0877406, 0.123611, 0.184318, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.0465285, 0.0665189, 0.0877412, 0.12361, 0.184318, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.0465901, 0.0665393, 0.0877457, 0.123611, 0.184318, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.0476426, 0.0668846, 0.0878555, 0.123626, 0.184319, 0.287195, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.058455, 0.0757796, 0.0946258, 0.127671, 0.185568, 0.287205, 0.461715, 0.757925, 1.26091, 2.11511", \
"0.0829267, 0.102241, 0.121546, 0.152698, 0.204101, 0.297111, 0.463805, 0.757925, 1.26091, 2.11511", \
"0.131308, 0.15489, 0.177457, 0.21229, 0.266414, 0.352725, 0.500185, 0.77227, 1.26149, 2.11511", \
"0.179645, 0.208873, 0.236306, 0.277409, 0.33849, 0.431069, 0.576706, 0.824712, 1.28519, 2.116");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0256414, 0.0316314, 0.0376384, 0.0474364, 0.0635938, 0.0905377, 0.135852, 0.212443, 0.342243, 0.562485", \
"0.027728, 0.0337351, 0.039754, 0.0495638, 0.0657314, 0.0926828, 0.138002, 0.214597, 0.344398, 0.564641", \
"0.0291703, 0.0351828, 0.0412089, 0.0510278, 0.0672034, 0.0941611, 0.139484, 0.216082, 0.345885, 0.566129", \
"0.0333644, 0.0393279, 0.0453595, 0.0552009, 0.0714031, 0.0983828, 0.143721, 0.220329, 0.350138, 0.570387", \
"0.0395685, 0.0459952, 0.0521426, 0.0619871, 0.0782307, 0.105257, 0.15063, 0.227262, 0.357086, 0.577344", \
"0.0476915, 0.0550855, 0.0620668, 0.0728095, 0.0893996, 0.116517, 0.161971, 0.238658, 0.368519, 0.588799", \
"0.0625638, 0.0729423, 0.0824676, 0.0965054, 0.117002, 0.147387, 0.193898, 0.270855, 0.400892, 0.621285", \
"0.0763646, 0.0918921, 0.106119, 0.126853, 0.1562, 0.196986, 0.254192, 0.337874, 0.468947, 0.689804", \
"0.0773698, 0.101111, 0.12289, 0.154573, 0.199121, 0.260011, 0.341758, 0.451625, 0.605107, 0.833493", \
"0.0585709, 0.0900284, 0.118966, 0.161112, 0.220357, 0.301104, 0.408683, 0.550346, 0.738183, 0.998643");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0174549, 0.0242206, 0.0314099, 0.0435956, 0.0643155, 0.0995806, 0.159584, 0.26158, 0.434857, 0.729165", \
"0.017386, 0.0241969, 0.0313954, 0.0435947, 0.0643167, 0.0995827, 0.159585, 0.26158, 0.434858, 0.729165", \
"0.0172983, 0.024156, 0.0313769, 0.0435887, 0.0643157, 0.0995833, 0.159586, 0.261581, 0.434858, 0.729165", \
"0.017617, 0.0241814, 0.0312844, 0.0435348, 0.0643048, 0.0995822, 0.159586, 0.261582, 0.434858, 0.729166", \
"0.0196862, 0.0256923, 0.0324012, 0.0440582, 0.0643236, 0.099573, 0.159587, 0.261582, 0.434858, 0.729166", \
"0.0238112, 0.0299854, 0.0363669, 0.0470331, 0.0661887, 0.100106, 0.159582, 0.261582, 0.434859, 0.729166", \
"0.0355128, 0.0427764, 0.0498407, 0.0610133, 0.0789622, 0.108951, 0.163782, 0.262246, 0.434858, 0.729166", \
"0.0568659, 0.0668013, 0.0760511, 0.0898605, 0.110398, 0.141661, 0.191559, 0.27865, 0.440241, 0.729196", \
"0.094171, 0.108726, 0.122002, 0.141261, 0.168568, 0.207182, 0.26317, 0.348932, 0.490066, 0.752367", \
"0.133025, 0.152181, 0.16952, 0.194432, 0.229161, 0.276863, 0.342906, 0.437613, 0.582176, 0.82082");
                }
            }
            /* B positive_unate: state B@A=0 (!A) */
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "!A";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0675051, 0.0817379, 0.0964955, 0.121294, 0.163553, 0.236187, 0.361076, 0.574977, 0.939927, 1.56109", \
"0.0691724, 0.083447, 0.0983351, 0.12337, 0.165905, 0.238743, 0.36371, 0.577595, 0.942492, 1.5636", \
"0.0700997, 0.0844253, 0.0994193, 0.124637, 0.167397, 0.240424, 0.365495, 0.579406, 0.944288, 1.56537", \
"0.0725164, 0.0871298, 0.102434, 0.128107, 0.171423, 0.24497, 0.370387, 0.584446, 0.949345, 1.57039", \
"0.0766311, 0.091496, 0.107056, 0.133112, 0.176929, 0.251018, 0.376882, 0.591196, 0.956178, 1.57721", \
"0.0821043, 0.0971392, 0.112885, 0.139231, 0.18345, 0.258022, 0.38436, 0.59902, 0.96417, 1.58524", \
"0.0929392, 0.108181, 0.124108, 0.150563, 0.19451, 0.269698, 0.39669, 0.611937, 0.977482, 1.59872", \
"0.102729, 0.117873, 0.133736, 0.160392, 0.205253, 0.280818, 0.407156, 0.623021, 0.989066, 1.61062", \
"0.101344, 0.117041, 0.132791, 0.159187, 0.203823, 0.279344, 0.407159, 0.623432, 0.988587, 1.61061", \
"0.0807676, 0.0986317, 0.114941, 0.141242, 0.185573, 0.260848, 0.388501, 0.604917, 0.971817, 1.59246");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0464399, 0.0664876, 0.0877276, 0.123609, 0.184318, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.046428, 0.0664833, 0.0877272, 0.123609, 0.184318, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.046422, 0.0664781, 0.0877268, 0.123609, 0.184318, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.0463676, 0.0664554, 0.0877176, 0.123608, 0.184318, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.0462439, 0.0663943, 0.0876946, 0.123604, 0.184317, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.0432797, 0.0642399, 0.0864313, 0.123569, 0.184312, 0.287196, 0.461715, 0.757937, 1.26091, 2.11511", \
"0.0381907, 0.0586178, 0.0803978, 0.117603, 0.179692, 0.284842, 0.461713, 0.757937, 1.26091, 2.11511", \
"0.0370884, 0.0565837, 0.0776667, 0.113633, 0.174797, 0.279159, 0.455569, 0.755004, 1.26091, 2.11511", \
"0.0411393, 0.0586363, 0.078354, 0.113185, 0.173446, 0.276253, 0.451193, 0.749128, 1.2547, 2.11333", \
"0.0478367, 0.0645137, 0.0824128, 0.115102, 0.173956, 0.276158, 0.450425, 0.74687, 1.25144, 2.10826");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0782703, 0.0855409, 0.0917514, 0.100567, 0.113276, 0.132172, 0.161326, 0.208191, 0.286207, 0.417984", \
"0.0796583, 0.0869031, 0.0931082, 0.101931, 0.114656, 0.133567, 0.162733, 0.209605, 0.287626, 0.419413", \
"0.0810503, 0.0882708, 0.0944663, 0.103288, 0.116016, 0.134932, 0.164102, 0.210977, 0.288998, 0.420792", \
"0.0859585, 0.093116, 0.0992836, 0.108095, 0.120827, 0.139747, 0.168919, 0.215795, 0.293817, 0.425625", \
"0.0950641, 0.10215, 0.108287, 0.117089, 0.129828, 0.148756, 0.17793, 0.224804, 0.302824, 0.434653", \
"0.110878, 0.117898, 0.124018, 0.132832, 0.145605, 0.16456, 0.193746, 0.240624, 0.318643, 0.450506", \
"0.153373, 0.16077, 0.167171, 0.176415, 0.189579, 0.208836, 0.238201, 0.28515, 0.36318, 0.495106", \
"0.219833, 0.228768, 0.236098, 0.246101, 0.260046, 0.280278, 0.310814, 0.35917, 0.43788, 0.569827", \
"0.322329, 0.33359, 0.342815, 0.355181, 0.371457, 0.393336, 0.424904, 0.473535, 0.552778, 0.686262", \
"0.424508, 0.437577, 0.448329, 0.462751, 0.481616, 0.506156, 0.539475, 0.589017, 0.668295, 0.801137");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0156198, 0.0205603, 0.0254143, 0.0331014, 0.0452607, 0.0649464, 0.0980844, 0.155567, 0.255782, 0.428587", \
"0.0156285, 0.020563, 0.0254242, 0.0331029, 0.0452606, 0.0649491, 0.0980856, 0.155568, 0.255782, 0.428587", \
"0.01563, 0.020567, 0.0254263, 0.0331026, 0.0452602, 0.0649474, 0.0980846, 0.155568, 0.255782, 0.428587", \
"0.0156315, 0.0205805, 0.0254332, 0.0331074, 0.0452537, 0.0649403, 0.0980799, 0.155565, 0.255781, 0.428587", \
"0.0156508, 0.0206117, 0.0254567, 0.0331141, 0.0452439, 0.0649244, 0.0980678, 0.155559, 0.255779, 0.428586", \
"0.0157357, 0.0206942, 0.0255272, 0.0331435, 0.0452388, 0.0648974, 0.0980443, 0.155548, 0.255775, 0.428585", \
"0.0179416, 0.0226702, 0.0273264, 0.0346997, 0.0464773, 0.065707, 0.0985002, 0.155757, 0.255844, 0.428597", \
"0.0239149, 0.0285423, 0.032657, 0.0392466, 0.0504025, 0.0695356, 0.102608, 0.159381, 0.258109, 0.429242", \
"0.0328364, 0.0385198, 0.0432258, 0.0498217, 0.0597507, 0.076684, 0.107149, 0.162404, 0.261289, 0.433166", \
"0.0404777, 0.0470598, 0.0524887, 0.0599043, 0.0702235, 0.0860828, 0.114192, 0.166511, 0.262767, 0.433772");
                }
            }
            /* B negative_unate: state B@A=1 (A) */
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0496039, 0.0657795, 0.0821504, 0.109062, 0.153845, 0.229128, 0.356409, 0.572201, 0.938496, 1.56054", \
"0.0516232, 0.0677186, 0.0841942, 0.111328, 0.156372, 0.231879, 0.359335, 0.575249, 0.941621, 1.56371", \
"0.0533482, 0.0693319, 0.0858057, 0.113014, 0.15819, 0.233833, 0.361398, 0.577392, 0.943818, 1.56594", \
"0.0588305, 0.074504, 0.0908573, 0.118091, 0.163462, 0.23939, 0.367223, 0.583423, 0.949994, 1.57221", \
"0.0679778, 0.0833515, 0.0994798, 0.12655, 0.171938, 0.248075, 0.376203, 0.592676, 0.959454, 1.58181", \
"0.0822972, 0.0978776, 0.113816, 0.140625, 0.185826, 0.261982, 0.390332, 0.607108, 0.97416, 1.59672", \
"0.113614, 0.133769, 0.152547, 0.180974, 0.2259, 0.301769, 0.430108, 0.647193, 1.01471, 1.63771", \
"0.162645, 0.191884, 0.217433, 0.254278, 0.307903, 0.387344, 0.515603, 0.732683, 1.10048, 1.72397", \
"0.237979, 0.282492, 0.320893, 0.374484, 0.447995, 0.54982, 0.695449, 0.915403, 1.2835, 1.90736", \
"0.317567, 0.374228, 0.423623, 0.493017, 0.58779, 0.715391, 0.889594, 1.13663, 1.5094, 2.13381");
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.033095, 0.0528713, 0.0739576, 0.109671, 0.170199, 0.272878, 0.447187, 0.743195, 1.24595, 2.09994", \
"0.0331169, 0.0528762, 0.0739587, 0.109672, 0.170198, 0.272878, 0.447187, 0.743195, 1.24595, 2.09994", \
"0.0331319, 0.0528802, 0.0739591, 0.109672, 0.170199, 0.272878, 0.447187, 0.743195, 1.24595, 2.09994", \
"0.0331839, 0.052894, 0.0739628, 0.109672, 0.170199, 0.272877, 0.447187, 0.743195, 1.24595, 2.09994", \
"0.0334933, 0.0529853, 0.073987, 0.109674, 0.170199, 0.272878, 0.447187, 0.743194, 1.24595, 2.09994", \
"0.0363959, 0.0544084, 0.0744559, 0.109737, 0.170201, 0.272877, 0.447187, 0.743195, 1.24595, 2.09994", \
"0.04908, 0.0666673, 0.0840339, 0.115694, 0.172372, 0.272914, 0.447187, 0.743184, 1.24595, 2.09994", \
"0.0748317, 0.0939988, 0.113098, 0.14387, 0.193772, 0.284742, 0.449931, 0.743183, 1.24595, 2.09994", \
"0.123624, 0.147167, 0.169814, 0.20459, 0.258327, 0.343885, 0.488885, 0.758892, 1.24673, 2.09994", \
"0.172533, 0.20067, 0.228093, 0.269459, 0.330716, 0.422948, 0.56784, 0.813303, 1.27161, 2.10101");
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0224041, 0.0284321, 0.034459, 0.0442744, 0.060445, 0.0873986, 0.132719, 0.209314, 0.339116, 0.55936", \
"0.0244344, 0.0304896, 0.0365366, 0.0463729, 0.062562, 0.0895295, 0.134859, 0.211461, 0.341267, 0.561513", \
"0.025973, 0.0320316, 0.0380886, 0.0479379, 0.06414, 0.0911176, 0.136455, 0.213061, 0.34287, 0.563118", \
"0.0308334, 0.0367245, 0.0427654, 0.0526319, 0.0688629, 0.0958673, 0.141224, 0.217843, 0.34766, 0.567913", \
"0.0380383, 0.0447487, 0.0507863, 0.0605571, 0.0767879, 0.103817, 0.149196, 0.225831, 0.355659, 0.575919", \
"0.04629, 0.0548202, 0.0625383, 0.0737528, 0.0900796, 0.117073, 0.162456, 0.239099, 0.368933, 0.589197", \
"0.0597708, 0.0721471, 0.0834147, 0.0997779, 0.12287, 0.154802, 0.200547, 0.27708, 0.406851, 0.62708", \
"0.0704407, 0.0885532, 0.105144, 0.129312, 0.163417, 0.210298, 0.273624, 0.358547, 0.487854, 0.707787", \
"0.0665567, 0.0931258, 0.117593, 0.15338, 0.204029, 0.273659, 0.367287, 0.491491, 0.655517, 0.880364", \
"0.0433692, 0.0775647, 0.10916, 0.155507, 0.221311, 0.312011, 0.434038, 0.595506, 0.807376, 1.08526");
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0165048, 0.0212038, 0.0349964, 0.0577606, 0.0953325, 0.202141, 0.428616, 0.908829, 1.5");
                    index_2 ("0.0005, 0.0014427, 0.00245064, 0.00416277, 0.00707107, 0.0120112, 0.0204029, 0.0346572, 0.0588704, 0.1");
                    values ("0.0175196, 0.0242519, 0.0314345, 0.0436085, 0.0643211, 0.0995839, 0.159588, 0.261583, 0.434859, 0.729166", \
"0.0173341, 0.0241843, 0.0313991, 0.043595, 0.0643189, 0.0995846, 0.159587, 0.261582, 0.434859, 0.729166", \
"0.0170368, 0.0240897, 0.0313559, 0.0435842, 0.0643162, 0.0995847, 0.159587, 0.261582, 0.434859, 0.729166", \
"0.0178588, 0.0241943, 0.0311726, 0.0434803, 0.0642966, 0.0995824, 0.159588, 0.261583, 0.434859, 0.729166", \
"0.021722, 0.0271185, 0.0332631, 0.0443454, 0.0642544, 0.0995682, 0.159587, 0.261583, 0.434859, 0.729166", \
"0.0269899, 0.0339336, 0.0403126, 0.0498109, 0.0674974, 0.100213, 0.15958, 0.261583, 0.434859, 0.729166", \
"0.0406424, 0.050084, 0.0585041, 0.0707454, 0.0884858, 0.115377, 0.166289, 0.26214, 0.434858, 0.729166", \
"0.0639135, 0.0778425, 0.0899366, 0.106999, 0.13073, 0.163808, 0.210645, 0.289392, 0.442568, 0.729166", \
"0.10212, 0.123417, 0.141713, 0.167093, 0.201451, 0.247509, 0.309711, 0.395649, 0.523042, 0.76569", \
"0.140496, 0.168946, 0.193289, 0.226881, 0.271958, 0.331493, 0.409997, 0.515015, 0.659496, 0.874755");
                }
            }
        }
    }
}
