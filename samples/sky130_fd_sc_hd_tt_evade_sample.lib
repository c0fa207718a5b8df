/*
 * sky130_fd_sc_hd_tt_evade: characterised by EVADE (`evade cells`) with ngspice on the kit's own netlists.
 * Kit sky130A_hd_tt: models sky130A/libs.tech/combined/sky130.lib.spice section tt, 25 C, 1.8 V.
 * Units, delay/slew thresholds and slew derate are the kit Liberty header's.
 * Index rule: input slew = 7 points geometric from 0.01 to the header's default_max_transition 1.5; load = 7 points geometric from 0.0005 to drive x 0.1 (drive = the _N suffix).
 * Every table value is one ngspice measurement at exactly that (slew, load).
 * Pin capacitance: charge through a 0 V source in series with the pin over one input edge
 * / vdd, output unloaded, at input slew 0.0531329; the largest over the pin's
 * sensitising side-input states.
 * A timing group whose pin has several sensitising side-input states holds, point by point,
 * the worst (largest) value over those states; the comment above it says which state was
 * worst at how many of the 49 points.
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
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }


    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.00205554;
            rise_capacitance : 0.00205563;
            fall_capacitance : 0.00205545;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            /* A negative_unate: state A */
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0172253, 0.0232322, 0.036852, 0.0682004, 0.142482, 0.321176, 0.752848", \
"0.0229617, 0.0286531, 0.0420885, 0.0735982, 0.148183, 0.327091, 0.758872", \
"0.0349582, 0.0422513, 0.0555332, 0.0868146, 0.16157, 0.340776, 0.772762", \
"0.0541011, 0.0657296, 0.085653, 0.118764, 0.193218, 0.372572, 0.804837", \
"0.085424, 0.104115, 0.136197, 0.187107, 0.26782, 0.446713, 0.879052", \
"0.140145, 0.168598, 0.219204, 0.300981, 0.425532, 0.619625, 1.05113", \
"0.244808, 0.285752, 0.361122, 0.488692, 0.688262, 0.986402, 1.45062");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0112945, 0.0187485, 0.0367418, 0.0802475, 0.185438, 0.439801, 1.05492", \
"0.0116259, 0.018746, 0.0367458, 0.0802491, 0.185437, 0.439802, 1.05492", \
"0.0179209, 0.0226671, 0.0376716, 0.0802489, 0.185438, 0.439801, 1.05492", \
"0.028724, 0.0363013, 0.049689, 0.0840364, 0.185438, 0.439801, 1.05492", \
"0.0479041, 0.0599421, 0.0801441, 0.11361, 0.195327, 0.439801, 1.05492", \
"0.0790281, 0.0986867, 0.132007, 0.183281, 0.264032, 0.462234, 1.05492", \
"0.134018, 0.162721, 0.215559, 0.300639, 0.425776, 0.618407, 1.10279");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0102715, 0.0128873, 0.0187424, 0.0322797, 0.0645885, 0.142511, 0.330855", \
"0.0138697, 0.0173422, 0.0234656, 0.0371066, 0.0694935, 0.147455, 0.335817", \
"0.0180308, 0.0235086, 0.0330041, 0.0484195, 0.0808562, 0.158866, 0.347254", \
"0.0214942, 0.0301868, 0.0452468, 0.0694964, 0.107363, 0.185286, 0.37366", \
"0.0197829, 0.0336676, 0.0576741, 0.0961873, 0.155607, 0.246786, 0.434772", \
"0.00111993, 0.023113, 0.0612913, 0.122665, 0.21694, 0.359436, 0.576868", \
"-0.0628566, -0.0289216, 0.0308155, 0.12795, 0.278003, 0.503793, 0.842097");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.00451309, 0.00748317, 0.0147173, 0.0322314, 0.0745913, 0.177033, 0.424769", \
"0.00690159, 0.00912038, 0.0151615, 0.0322319, 0.0745912, 0.177033, 0.424768", \
"0.0115346, 0.0149526, 0.0211517, 0.0345548, 0.0745891, 0.177033, 0.424768", \
"0.0200959, 0.0253846, 0.0345075, 0.0498334, 0.0813908, 0.177033, 0.424768", \
"0.035547, 0.0439903, 0.0581946, 0.0810442, 0.117925, 0.193482, 0.424768", \
"0.0640691, 0.0774326, 0.0999563, 0.135532, 0.190841, 0.278587, 0.461519", \
"0.118569, 0.13921, 0.174812, 0.231208, 0.317323, 0.449207, 0.657163");
                }
            }
        }
    }


    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.00205569;
            rise_capacitance : 0.00205585;
            fall_capacitance : 0.00205553;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002012835;
            rise_capacitance : 0.00202234;
            fall_capacitance : 0.00200333;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            /* A negative_unate: state A */
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0197624, 0.0259339, 0.0397063, 0.0710946, 0.145374, 0.324064, 0.755733", \
"0.0251574, 0.0310535, 0.0447971, 0.0765278, 0.151161, 0.330061, 0.761833", \
"0.037792, 0.0445627, 0.0578493, 0.0895344, 0.164537, 0.343792, 0.775767", \
"0.0584504, 0.0691335, 0.0881954, 0.121047, 0.195948, 0.375558, 0.807869", \
"0.092155, 0.109338, 0.139915, 0.189717, 0.270087, 0.449453, 0.882044", \
"0.149678, 0.176195, 0.224684, 0.30468, 0.428075, 0.621867, 1.05387", \
"0.256262, 0.295136, 0.368222, 0.493638, 0.691561, 0.988724, 1.45279");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0139736, 0.0214187, 0.0394107, 0.0829114, 0.188099, 0.442464, 1.05758", \
"0.0139856, 0.021414, 0.0394094, 0.0829101, 0.188099, 0.442463, 1.05758", \
"0.0193734, 0.0245112, 0.0399804, 0.0829106, 0.188099, 0.442464, 1.05758", \
"0.0317038, 0.0385615, 0.0512603, 0.0861912, 0.188099, 0.442464, 1.05758", \
"0.0529687, 0.0636641, 0.0826128, 0.115122, 0.19743, 0.442464, 1.05758", \
"0.087825, 0.105453, 0.136516, 0.186008, 0.265622, 0.464352, 1.05758", \
"0.14805, 0.174512, 0.224276, 0.306174, 0.428965, 0.620215, 1.10497");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0159644, 0.0202531, 0.0299342, 0.0524532, 0.106268, 0.236078, 0.549847", \
"0.0199275, 0.0242124, 0.0340433, 0.0567745, 0.110735, 0.240617, 0.554418", \
"0.0262528, 0.0325504, 0.0441631, 0.0670056, 0.121153, 0.25116, 0.565023", \
"0.0329265, 0.0426156, 0.0604093, 0.0906128, 0.145487, 0.275586, 0.589526", \
"0.0359317, 0.0510123, 0.0786503, 0.125235, 0.200169, 0.332394, 0.646206", \
"0.0244951, 0.0477197, 0.0905344, 0.162947, 0.27861, 0.459575, 0.777807", \
"-0.0274157, 0.00759095, 0.0726868, 0.184139, 0.363674, 0.642778, 1.07417");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0103814, 0.0154693, 0.0277545, 0.057431, 0.12917, 0.302642, 0.722134", \
"0.0112351, 0.0157072, 0.02775, 0.0574309, 0.129172, 0.302643, 0.722134", \
"0.0165258, 0.0213981, 0.0307269, 0.0576646, 0.12917, 0.302642, 0.722134", \
"0.0262972, 0.0327229, 0.0449784, 0.0679459, 0.13063, 0.302642, 0.722134", \
"0.0442558, 0.0539979, 0.0715322, 0.101967, 0.157028, 0.306675, 0.722134", \
"0.0759654, 0.0911019, 0.118189, 0.163124, 0.237006, 0.368687, 0.730935", \
"0.134294, 0.157204, 0.198911, 0.268498, 0.378765, 0.555638, 0.871311");
                }
            }
            /* B negative_unate: state B */
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0283142, 0.0339856, 0.0471659, 0.0781882, 0.152335, 0.331003, 0.762683", \
"0.0336747, 0.0393835, 0.0526883, 0.0838964, 0.158203, 0.336964, 0.76869", \
"0.0472675, 0.0528789, 0.0661214, 0.0974134, 0.171913, 0.350838, 0.782656", \
"0.0743115, 0.0823011, 0.0980912, 0.129393, 0.203877, 0.382962, 0.814927", \
"0.118517, 0.131248, 0.156271, 0.200857, 0.278537, 0.457425, 0.889464", \
"0.19158, 0.211668, 0.25164, 0.323074, 0.439802, 0.630393, 1.06186", \
"0.319464, 0.349642, 0.411002, 0.523807, 0.71093, 1.00061, 1.46136");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0205957, 0.0280937, 0.0461686, 0.0897908, 0.195143, 0.449691, 1.065", \
"0.0205857, 0.0280887, 0.0461681, 0.0897904, 0.195143, 0.449691, 1.065", \
"0.0226172, 0.0291796, 0.046188, 0.089792, 0.195142, 0.449691, 1.065", \
"0.0347198, 0.0412159, 0.0544798, 0.0919437, 0.195143, 0.449691, 1.065", \
"0.0572729, 0.0669634, 0.0851268, 0.117634, 0.203103, 0.449691, 1.065", \
"0.0952145, 0.111191, 0.140304, 0.18856, 0.26802, 0.470172, 1.065", \
"0.15604, 0.182071, 0.230436, 0.310173, 0.431601, 0.622797, 1.11104");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0195005, 0.0236728, 0.033217, 0.0556416, 0.109411, 0.239202, 0.552963", \
"0.0233179, 0.0275596, 0.0372609, 0.0598573, 0.113737, 0.243582, 0.557367", \
"0.0299784, 0.0351957, 0.0459314, 0.0687811, 0.122867, 0.252832, 0.566673", \
"0.038683, 0.046386, 0.061056, 0.0882943, 0.143518, 0.273797, 0.5878", \
"0.0452015, 0.0576809, 0.0808279, 0.120457, 0.188253, 0.321673, 0.636233", \
"0.037878, 0.0585122, 0.0963428, 0.159645, 0.26029, 0.425257, 0.746953", \
"-0.00998898, 0.0231985, 0.0842005, 0.186279, 0.346473, 0.591863, 0.987802");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0103927, 0.0154719, 0.0277505, 0.0574315, 0.129171, 0.302641, 0.722134", \
"0.0106624, 0.0155391, 0.0277541, 0.0574301, 0.129171, 0.302643, 0.722133", \
"0.0141432, 0.0185813, 0.0292699, 0.0575994, 0.129171, 0.302642, 0.722134", \
"0.0224844, 0.0274986, 0.0384577, 0.0634176, 0.130227, 0.302641, 0.722134", \
"0.0392919, 0.046086, 0.0597833, 0.0869154, 0.146077, 0.305556, 0.722134", \
"0.0716336, 0.0813256, 0.100673, 0.13626, 0.202412, 0.343853, 0.728649", \
"0.133757, 0.147303, 0.175499, 0.22735, 0.316272, 0.47587, 0.816171");
                }
            }
        }
    }


    cell ("sky130_fd_sc_hd__xor2_1") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
            capacitance : 0.00383493;
            rise_capacitance : 0.00385032;
            fall_capacitance : 0.00381954;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00333718;
            rise_capacitance : 0.00331806;
            fall_capacitance : 0.0033563;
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
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0538907, 0.0660575, 0.0940697, 0.15883, 0.311797, 0.679185, 1.56638", \
"0.0586751, 0.0707722, 0.0986568, 0.163412, 0.316502, 0.683961, 1.57117", \
"0.0690224, 0.0809093, 0.108564, 0.173316, 0.326756, 0.694559, 1.58194", \
"0.0855336, 0.0972152, 0.124628, 0.189229, 0.342859, 0.71109, 1.59878", \
"0.106082, 0.117547, 0.144669, 0.209014, 0.362572, 0.731083, 1.61916", \
"0.124059, 0.135572, 0.162317, 0.226221, 0.379499, 0.748044, 1.63643", \
"0.115802, 0.129116, 0.15631, 0.219496, 0.372153, 0.740397, 1.62889");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0329593, 0.0480131, 0.0839839, 0.170342, 0.378709, 0.882314, 2.10004", \
"0.032956, 0.0480123, 0.0839841, 0.170341, 0.378709, 0.882314, 2.10004", \
"0.0328898, 0.0479744, 0.0839768, 0.17034, 0.378708, 0.882314, 2.10004", \
"0.0329344, 0.047998, 0.0839922, 0.170343, 0.378712, 0.882315, 2.10004", \
"0.0335129, 0.0482122, 0.0840564, 0.170482, 0.378766, 0.88233, 2.10004", \
"0.0364523, 0.0499198, 0.0846453, 0.17067, 0.378913, 0.882431, 2.10006", \
"0.0450329, 0.0570684, 0.0879702, 0.171476, 0.379344, 0.8826, 2.1002");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0897121, 0.0953002, 0.105766, 0.124814, 0.161709, 0.241493, 0.429679", \
"0.09453, 0.100101, 0.110559, 0.129616, 0.166524, 0.246321, 0.434539", \
"0.106713, 0.112252, 0.122683, 0.141743, 0.178664, 0.258465, 0.446717", \
"0.133651, 0.139148, 0.14957, 0.16872, 0.205734, 0.285574, 0.473901", \
"0.185955, 0.192007, 0.20334, 0.223792, 0.262048, 0.342292, 0.530727", \
"0.275118, 0.2824, 0.295767, 0.319128, 0.360691, 0.443523, 0.633146", \
"0.427334, 0.436684, 0.453708, 0.482845, 0.531281, 0.61897, 0.809517");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0156081, 0.0193237, 0.0274221, 0.0449776, 0.0847772, 0.182945, 0.42854", \
"0.0156057, 0.0193251, 0.027426, 0.0449857, 0.0847886, 0.182963, 0.428568", \
"0.0156135, 0.0193379, 0.0274426, 0.0449912, 0.08479, 0.182967, 0.428576", \
"0.0157387, 0.0194712, 0.0275566, 0.0450329, 0.0847872, 0.182963, 0.428577", \
"0.0183802, 0.022195, 0.0303177, 0.0476543, 0.086553, 0.183501, 0.428621", \
"0.0243459, 0.0285542, 0.0370911, 0.0545143, 0.0927957, 0.187826, 0.430195", \
"0.0349363, 0.0400944, 0.0502286, 0.0692271, 0.106395, 0.195775, 0.433179");
                }
            }
            /* A negative_unate: state A@B=1 (B) */
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0670529, 0.0783935, 0.105117, 0.168556, 0.320715, 0.687741, 1.57475", \
"0.072109, 0.0835313, 0.11045, 0.174174, 0.326576, 0.693746, 1.58083", \
"0.08444, 0.0958045, 0.122721, 0.186635, 0.339361, 0.706792, 1.59402", \
"0.111546, 0.122908, 0.149702, 0.213528, 0.36643, 0.734204, 1.6217", \
"0.161591, 0.176393, 0.208217, 0.274562, 0.427536, 0.795592, 1.68349", \
"0.246048, 0.268238, 0.313549, 0.400624, 0.567929, 0.936713, 1.82517", \
"0.388902, 0.423079, 0.492896, 0.622742, 0.849705, 1.2611, 2.1516");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0465179, 0.0615804, 0.0976729, 0.184315, 0.393042, 0.897013, 2.11511", \
"0.0465204, 0.061582, 0.097675, 0.184316, 0.393042, 0.897018, 2.11511", \
"0.0465692, 0.0615993, 0.0976769, 0.184317, 0.393042, 0.897016, 2.11511", \
"0.0497882, 0.0637689, 0.0981812, 0.184322, 0.393041, 0.897018, 2.11511", \
"0.0669803, 0.080867, 0.112096, 0.190279, 0.393064, 0.897011, 2.11511", \
"0.10634, 0.122469, 0.157417, 0.232727, 0.413053, 0.897363, 2.11511", \
"0.179643, 0.202016, 0.248238, 0.338514, 0.520294, 0.948331, 2.116");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0256414, 0.030193, 0.0403843, 0.0635938, 0.118051, 0.248353, 0.562485", \
"0.0297298, 0.0342971, 0.0445249, 0.0677724, 0.122254, 0.252568, 0.566705", \
"0.0384131, 0.0432382, 0.0535214, 0.0768477, 0.131413, 0.261773, 0.575931", \
"0.0524127, 0.0586728, 0.0715022, 0.0972467, 0.152263, 0.282814, 0.597065", \
"0.0692839, 0.0787755, 0.0978307, 0.133247, 0.198198, 0.330912, 0.645595", \
"0.0797607, 0.0948379, 0.125102, 0.18049, 0.274644, 0.4358, 0.756539", \
"0.0585714, 0.0827095, 0.131364, 0.220357, 0.369453, 0.606965, 0.998644");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0174549, 0.0225483, 0.0347832, 0.0643155, 0.135959, 0.30949, 0.729166", \
"0.0172609, 0.0224402, 0.0347522, 0.064315, 0.135961, 0.30949, 0.729166", \
"0.0191352, 0.0237369, 0.0353134, 0.0642681, 0.13596, 0.309491, 0.729166", \
"0.0268655, 0.0317118, 0.042716, 0.0685763, 0.136623, 0.309492, 0.729166", \
"0.0435329, 0.0498364, 0.063061, 0.09028, 0.150634, 0.311951, 0.729166", \
"0.0750362, 0.0844181, 0.103303, 0.13866, 0.20526, 0.348293, 0.735226", \
"0.133025, 0.147753, 0.176882, 0.229158, 0.318352, 0.478711, 0.820822");
                }
            }
            /* B positive_unate: state B@A=0 (!A) */
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "!A";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0675051, 0.0782664, 0.103365, 0.163553, 0.311767, 0.675764, 1.56109", \
"0.0704208, 0.0812606, 0.106833, 0.167958, 0.316821, 0.680877, 1.56606", \
"0.0758421, 0.0870349, 0.113418, 0.175936, 0.326179, 0.690807, 1.57599", \
"0.0857677, 0.0969487, 0.123531, 0.187035, 0.338594, 0.70419, 1.58961", \
"0.0977252, 0.109197, 0.136279, 0.200266, 0.351938, 0.718616, 1.6046", \
"0.104602, 0.116145, 0.142967, 0.206914, 0.360096, 0.726419, 1.61322", \
"0.0807673, 0.094566, 0.122282, 0.185573, 0.338284, 0.706447, 1.59246");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0464399, 0.0615417, 0.0976676, 0.184318, 0.393041, 0.897021, 2.11511", \
"0.046415, 0.0615292, 0.0976649, 0.184318, 0.393041, 0.89702, 2.11511", \
"0.046266, 0.0614447, 0.0976517, 0.184318, 0.393041, 0.89702, 2.11511", \
"0.0414022, 0.0571591, 0.0946183, 0.184258, 0.393041, 0.89702, 2.11511", \
"0.0372259, 0.0523116, 0.0888301, 0.177362, 0.389487, 0.89702, 2.11511", \
"0.0384797, 0.0523556, 0.0873306, 0.1737, 0.383664, 0.891368, 2.11511", \
"0.0478368, 0.0604911, 0.0912004, 0.173956, 0.381791, 0.886242, 2.10826");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0782703, 0.0839168, 0.0943515, 0.113276, 0.150102, 0.229839, 0.417984", \
"0.0816514, 0.087245, 0.0976539, 0.116603, 0.153463, 0.233216, 0.421384", \
"0.0931648, 0.0986675, 0.108995, 0.127944, 0.164814, 0.244567, 0.432762", \
"0.122459, 0.127883, 0.13819, 0.157245, 0.194197, 0.273967, 0.462222", \
"0.179525, 0.185699, 0.196852, 0.217021, 0.255555, 0.335882, 0.524195", \
"0.270968, 0.2789, 0.292825, 0.315566, 0.355609, 0.437883, 0.628403", \
"0.42451, 0.434696, 0.452696, 0.481617, 0.527031, 0.611218, 0.801138");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0156198, 0.0193826, 0.0275994, 0.0452607, 0.0850005, 0.183042, 0.428587", \
"0.015631, 0.0193937, 0.0276097, 0.0452588, 0.0849982, 0.183041, 0.428587", \
"0.0156457, 0.0194218, 0.0276286, 0.0452449, 0.0849821, 0.183037, 0.428586", \
"0.0158765, 0.0196412, 0.0277649, 0.0452555, 0.0849476, 0.183022, 0.428585", \
"0.0201863, 0.0235903, 0.0309909, 0.0481949, 0.0874043, 0.183898, 0.428654", \
"0.028527, 0.0325417, 0.039839, 0.0546594, 0.0917414, 0.1884, 0.43149", \
"0.0404775, 0.0456091, 0.0547088, 0.0702233, 0.102861, 0.19248, 0.433772");
                }
            }
            /* B negative_unate: state B@A=1 (A) */
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0496039, 0.0618783, 0.0896686, 0.153845, 0.306351, 0.673495, 1.56054", \
"0.0540592, 0.06611, 0.0940618, 0.158903, 0.312043, 0.679575, 1.5668", \
"0.0661356, 0.0777683, 0.105251, 0.170227, 0.324111, 0.692305, 1.57991", \
"0.0910729, 0.104185, 0.131569, 0.195934, 0.34997, 0.718954, 1.60723", \
"0.132958, 0.150976, 0.18657, 0.256186, 0.409813, 0.779107, 1.66825", \
"0.200014, 0.228759, 0.28245, 0.376967, 0.549301, 0.918924, 1.8087", \
"0.317568, 0.361393, 0.444288, 0.58779, 0.825043, 1.2423, 2.13381");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.033095, 0.0479762, 0.0838423, 0.170198, 0.378584, 0.882201, 2.09994", \
"0.0331365, 0.0479876, 0.0838421, 0.170198, 0.378584, 0.882205, 2.09994", \
"0.0333851, 0.0480898, 0.083852, 0.170198, 0.378584, 0.882204, 2.09994", \
"0.0395982, 0.0524213, 0.0854433, 0.170216, 0.378584, 0.882205, 2.09994", \
"0.0582081, 0.0719165, 0.102967, 0.178061, 0.378663, 0.882196, 2.09994", \
"0.0985749, 0.114729, 0.149551, 0.224069, 0.401019, 0.882752, 2.09994", \
"0.172532, 0.193912, 0.240098, 0.33071, 0.511713, 0.936105, 2.10101");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0224041, 0.0269881, 0.0372113, 0.060445, 0.114916, 0.245226, 0.55936", \
"0.0265933, 0.0311928, 0.0414701, 0.0647662, 0.11928, 0.24961, 0.563755", \
"0.0367676, 0.0417361, 0.0518586, 0.0751679, 0.129751, 0.260123, 0.574287", \
"0.0507327, 0.0581522, 0.0728541, 0.0997876, 0.154269, 0.28464, 0.598809", \
"0.065323, 0.0765734, 0.0990591, 0.14021, 0.210473, 0.341639, 0.655596", \
"0.0713303, 0.0885367, 0.123176, 0.186889, 0.295076, 0.470465, 0.787382", \
"0.0433703, 0.0695985, 0.122752, 0.221311, 0.389427, 0.65988, 1.08526");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1");
                    values ("0.0175196, 0.0225917, 0.0347995, 0.0643211, 0.135962, 0.309492, 0.729166", \
"0.0170059, 0.0222935, 0.0347329, 0.0643148, 0.135962, 0.309491, 0.729166", \
"0.0208171, 0.0249307, 0.0357226, 0.0641715, 0.13596, 0.309492, 0.729166", \
"0.0306838, 0.0365403, 0.0482404, 0.0717465, 0.136721, 0.309492, 0.729166", \
"0.0495608, 0.0581733, 0.0746321, 0.104491, 0.160243, 0.312721, 0.729166", \
"0.0827964, 0.0964263, 0.121882, 0.16566, 0.239185, 0.37186, 0.737179", \
"0.140497, 0.162549, 0.203358, 0.271957, 0.381346, 0.557936, 0.874756");
                }
            }
        }
    }
}
