/* ----------------------------------------------------------------------------
   detffq_1_timed.lib
   Typical Liberty of detffq_1 for the Verilog writer's tests
   ---------------------------------------------------------------------------- */

library (updownflops_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (updownflops_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : updownflops_tt_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (pulse_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (detffq_1) {
    area : 35.3808;
    cell_leakage_power : 812.406;
    leakage_power () {
      value : 798.112;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 826.93;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 812.176;
      when : "CLK&D&!Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.00287413;
      rise_capacitance : 0.00284519;
      rise_capacitance_range (0.00283907, 0.00285262);
      fall_capacitance : 0.00287413;
      fall_capacitance_range (0.00286655, 0.00288104);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1874, 0.2411, 0.3032, 0.4318");
        }
        fall_constraint (pulse_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1736, 0.2265, 0.2957, 0.4102");
        }
      }
      internal_power () {
        rise_power (energy_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00413135, 0.00413135, 0.00413135, 0.00413135, 0.00413135, 0.00413135, 0.00413135, 0.00413135, 0.00413135", \
            "0.0041505, 0.0041505, 0.0041505, 0.0041505, 0.0041505, 0.0041505, 0.0041505, 0.0041505, 0.0041505", \
            "0.00417893, 0.00417893, 0.00417893, 0.00417893, 0.00417893, 0.00417893, 0.00417893, 0.00417893, 0.00417893", \
            "0.00422614, 0.00422614, 0.00422614, 0.00422614, 0.00422614, 0.00422614, 0.00422614, 0.00422614, 0.00422614", \
            "0.00432093, 0.00432093, 0.00432093, 0.00432093, 0.00432093, 0.00432093, 0.00432093, 0.00432093, 0.00432093", \
            "0.00451089, 0.00451089, 0.00451089, 0.00451089, 0.00451089, 0.00451089, 0.00451089, 0.00451089, 0.00451089", \
            "0.00489043, 0.00489043, 0.00489043, 0.00489043, 0.00489043, 0.00489043, 0.00489043, 0.00489043, 0.00489043", \
            "0.00564951, 0.00564951, 0.00564951, 0.00564951, 0.00564951, 0.00564951, 0.00564951, 0.00564951, 0.00564951" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0039906, 0.0039906, 0.0039906, 0.0039906, 0.0039906, 0.0039906, 0.0039906, 0.0039906, 0.0039906", \
            "0.0040085, 0.0040085, 0.0040085, 0.0040085, 0.0040085, 0.0040085, 0.0040085, 0.0040085, 0.0040085", \
            "0.00403506, 0.00403506, 0.00403506, 0.00403506, 0.00403506, 0.00403506, 0.00403506, 0.00403506, 0.00403506", \
            "0.00407918, 0.00407918, 0.00407918, 0.00407918, 0.00407918, 0.00407918, 0.00407918, 0.00407918, 0.00407918", \
            "0.00416776, 0.00416776, 0.00416776, 0.00416776, 0.00416776, 0.00416776, 0.00416776, 0.00416776, 0.00416776", \
            "0.00434526, 0.00434526, 0.00434526, 0.00434526, 0.00434526, 0.00434526, 0.00434526, 0.00434526, 0.00434526", \
            "0.00469991, 0.00469991, 0.00469991, 0.00469991, 0.00469991, 0.00469991, 0.00469991, 0.00469991, 0.00469991", \
            "0.00540922, 0.00540922, 0.00540922, 0.00540922, 0.00540922, 0.00540922, 0.00540922, 0.00540922, 0.00540922" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00118642;
      rise_capacitance : 0.00116027;
      rise_capacitance_range (0.00115481, 0.00116733);
      fall_capacitance : 0.00118642;
      fall_capacitance_range (0.00117958, 0.00119314);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0744094, 0.0555443, 0.0272467, -0.0199161", \
            "0.128317, 0.109452, 0.0811541, 0.0339913", \
            "0.209178, 0.190313, 0.162015, 0.114852", \
            "0.343946, 0.325081, 0.296784, 0.249621" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0907094, 0.0706995, 0.0406846, -0.00934032", \
            "0.145762, 0.125752, 0.0957368, 0.0457119", \
            "0.22834, 0.20833, 0.178315, 0.12829", \
            "0.365971, 0.345961, 0.315946, 0.265921" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0297391, 0.0522378, 0.0859859, 0.142233", \
            "0.0082856, 0.0307844, 0.0645325, 0.120779", \
            "-0.0238946, -0.00139583, 0.0323523, 0.0885992", \
            "-0.0775282, -0.0550295, -0.0212813, 0.0349655" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0187851, 0.0406368, 0.0734143, 0.128043", \
            "-0.00346475, 0.0183869, 0.0511644, 0.105794", \
            "-0.0368396, -0.0149879, 0.0177896, 0.0724188", \
            "-0.0924642, -0.0706126, -0.0378351, 0.0167941" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0613283, -0.0721795, -0.0884563, -0.115584", \
            "-0.0539117, -0.0647629, -0.0810396, -0.108168", \
            "-0.0427868, -0.0536379, -0.0699147, -0.0970426", \
            "-0.0242452, -0.0350964, -0.0513731, -0.0785011" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0706655, -0.0819149, -0.098789, -0.126912", \
            "-0.0638462, -0.0750956, -0.0919697, -0.120093", \
            "-0.0536173, -0.0648666, -0.0817407, -0.109864", \
            "-0.036569, -0.0478184, -0.0646924, -0.0928159" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0523107, 0.0681395, 0.0918826, 0.131455", \
            "0.0340927, 0.0499215, 0.0736646, 0.113237", \
            "0.00676568, 0.0225944, 0.0463376, 0.0859095", \
            "-0.0387794, -0.0229506, 0.00079256, 0.0403645" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0610535, 0.0773303, 0.101745, 0.142437", \
            "0.0435323, 0.0598091, 0.0842242, 0.124916", \
            "0.0172506, 0.0335274, 0.0579425, 0.0986344", \
            "-0.0265523, -0.0102755, 0.0141396, 0.0548315" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147775, 0.164854, 0.18535, 0.224291, 0.277579, 0.36571, 0.513277, 0.759222, 1.16913", \
            "0.151258, 0.16837, 0.188905, 0.227922, 0.281313, 0.369613, 0.517465, 0.763885, 1.17458", \
            "0.156426, 0.173587, 0.194181, 0.233309, 0.286853, 0.375406, 0.523681, 0.770805, 1.18268", \
            "0.16501, 0.182253, 0.202944, 0.242258, 0.296055, 0.385027, 0.534004, 0.782299, 1.19612", \
            "0.182246, 0.199652, 0.220539, 0.260224, 0.31453, 0.404345, 0.554731, 0.805376, 1.22312", \
            "0.216783, 0.234516, 0.255795, 0.296226, 0.351553, 0.443054, 0.596266, 0.851619, 1.27721", \
            "0.285791, 0.304177, 0.326241, 0.368161, 0.425526, 0.520399, 0.679255, 0.944015, 1.38528", \
            "0.423808, 0.443501, 0.467132, 0.512031, 0.573473, 0.675087, 0.845233, 1.12881, 1.60144" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233003, 0.0464049, 0.0741303, 0.126809, 0.198895, 0.318114, 0.517737, 0.850443, 1.40495", \
            "0.0239475, 0.047085, 0.07485, 0.127603, 0.199793, 0.319182, 0.51909, 0.85227, 1.40757", \
            "0.0249079, 0.0480944, 0.0759181, 0.128783, 0.201125, 0.320767, 0.521098, 0.854982, 1.41146", \
            "0.0265031, 0.0497708, 0.0776921, 0.130742, 0.203338, 0.323399, 0.524432, 0.859487, 1.41791", \
            "0.0297059, 0.0531368, 0.0812538, 0.134676, 0.207781, 0.328684, 0.531127, 0.868531, 1.43087", \
            "0.0361239, 0.0598817, 0.0883911, 0.142559, 0.216683, 0.339274, 0.544542, 0.886655, 1.45684", \
            "0.0489474, 0.0733586, 0.102652, 0.158309, 0.234472, 0.360434, 0.571346, 0.922867, 1.50873", \
            "0.0745945, 0.100312, 0.131174, 0.18981, 0.27005, 0.402753, 0.624955, 0.995291, 1.61252" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.132699, 0.147183, 0.164565, 0.19759, 0.242781, 0.317521, 0.442668, 0.651245, 0.998874", \
            "0.135578, 0.150096, 0.167517, 0.200617, 0.245912, 0.320822, 0.446253, 0.655305, 1.00372", \
            "0.139852, 0.154419, 0.171898, 0.20511, 0.250557, 0.32572, 0.451574, 0.66133, 1.01092", \
            "0.146951, 0.161598, 0.179175, 0.212572, 0.258273, 0.333855, 0.460411, 0.671338, 1.02288", \
            "0.161202, 0.176013, 0.193786, 0.227555, 0.273765, 0.350189, 0.478155, 0.691431, 1.04689", \
            "0.189761, 0.204899, 0.223064, 0.257578, 0.304808, 0.38292, 0.513711, 0.731695, 1.095", \
            "0.246823, 0.262614, 0.281563, 0.317567, 0.366835, 0.448318, 0.584753, 0.812146, 1.19113", \
            "0.360947, 0.378044, 0.398562, 0.437545, 0.49089, 0.579114, 0.726839, 0.973047, 1.38339" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192852, 0.0383347, 0.0611942, 0.104627, 0.164062, 0.262357, 0.426945, 0.701258, 1.15845", \
            "0.0197565, 0.038839, 0.061738, 0.105246, 0.164784, 0.263249, 0.428122, 0.70291, 1.16089", \
            "0.020456, 0.0395874, 0.0625451, 0.106165, 0.165855, 0.264573, 0.429869, 0.705361, 1.16452", \
            "0.0216177, 0.0408304, 0.0638857, 0.107691, 0.167634, 0.266772, 0.43277, 0.709432, 1.17054", \
            "0.0239503, 0.0433262, 0.0665772, 0.110754, 0.171207, 0.271186, 0.438594, 0.717606, 1.18263", \
            "0.0286244, 0.0483272, 0.0719707, 0.116893, 0.178366, 0.280033, 0.450265, 0.733986, 1.20685", \
            "0.0379636, 0.0583198, 0.0827472, 0.129159, 0.19267, 0.297708, 0.473585, 0.766714, 1.25526", \
            "0.0566421, 0.0783048, 0.1043, 0.153691, 0.221279, 0.333059, 0.520225, 0.832169, 1.35208" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157243, 0.174403, 0.194994, 0.234118, 0.287656, 0.376199, 0.524457, 0.771555, 1.18338", \
            "0.160984, 0.178176, 0.198807, 0.238006, 0.291647, 0.38036, 0.528903, 0.776475, 1.1891", \
            "0.166534, 0.183775, 0.204465, 0.243776, 0.297569, 0.386535, 0.535501, 0.783777, 1.19757", \
            "0.175753, 0.193076, 0.213863, 0.253359, 0.307406, 0.396791, 0.546459, 0.795906, 1.21165", \
            "0.194263, 0.211749, 0.232732, 0.2726, 0.327155, 0.417383, 0.56846, 0.820257, 1.23992", \
            "0.231354, 0.249167, 0.270542, 0.311155, 0.366731, 0.458646, 0.612548, 0.869053, 1.29656", \
            "0.305464, 0.32393, 0.346089, 0.388192, 0.445807, 0.541092, 0.70064, 0.966552, 1.40974", \
            "0.453684, 0.473457, 0.497185, 0.542266, 0.603957, 0.705985, 0.876822, 1.16155, 1.6361" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241294, 0.0473139, 0.0751353, 0.127996, 0.200332, 0.319964, 0.520278, 0.854136, 1.41056", \
            "0.0247985, 0.048016, 0.075877, 0.128813, 0.201251, 0.321054, 0.521653, 0.855985, 1.4132", \
            "0.0257915, 0.049058, 0.0769777, 0.130025, 0.202616, 0.322671, 0.523693, 0.85873, 1.41712", \
            "0.0274409, 0.0507886, 0.0788059, 0.132039, 0.204883, 0.325358, 0.527082, 0.863289, 1.42363", \
            "0.0307525, 0.0542634, 0.0824764, 0.136081, 0.209435, 0.330751, 0.533885, 0.872442, 1.4367", \
            "0.0373884, 0.0612263, 0.0898317, 0.144182, 0.218556, 0.341559, 0.547518, 0.890783, 1.46289", \
            "0.0506475, 0.0751387, 0.104528, 0.160368, 0.23678, 0.363155, 0.574758, 0.927431, 1.51522", \
            "0.0771657, 0.102963, 0.133921, 0.19274, 0.273229, 0.406345, 0.629238, 1.00073, 1.61987" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.140982, 0.155557, 0.173046, 0.206276, 0.251749, 0.326953, 0.452877, 0.662751, 1.01254", \
            "0.144141, 0.158749, 0.176278, 0.209583, 0.255159, 0.330533, 0.456742, 0.66709, 1.01767", \
            "0.14883, 0.163486, 0.181074, 0.214491, 0.260219, 0.335846, 0.462478, 0.67353, 1.02528", \
            "0.156617, 0.171355, 0.18904, 0.222642, 0.268624, 0.34467, 0.472004, 0.684227, 1.03793", \
            "0.172252, 0.187153, 0.205034, 0.239008, 0.285499, 0.362387, 0.491131, 0.705703, 1.06332", \
            "0.203582, 0.21881, 0.237083, 0.271803, 0.319313, 0.397889, 0.529458, 0.748739, 1.11421", \
            "0.266181, 0.282063, 0.30112, 0.337329, 0.386878, 0.468825, 0.606038, 0.834727, 1.21587", \
            "0.391381, 0.408568, 0.429194, 0.468382, 0.522008, 0.610696, 0.759199, 1.0067, 1.41921" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200181, 0.0391576, 0.062125, 0.105763, 0.165478, 0.264238, 0.429604, 0.705213, 1.16456", \
            "0.0205145, 0.039687, 0.062694, 0.106407, 0.166225, 0.265156, 0.430806, 0.70689, 1.16703", \
            "0.0212512, 0.0404727, 0.0635384, 0.107363, 0.167334, 0.266517, 0.43259, 0.709378, 1.17069", \
            "0.0224749, 0.0417776, 0.0649409, 0.108951, 0.169175, 0.268777, 0.435553, 0.713512, 1.17678", \
            "0.0249318, 0.0443977, 0.0677567, 0.112139, 0.172872, 0.273316, 0.441501, 0.72181, 1.18899", \
            "0.029855, 0.0496479, 0.0733993, 0.118527, 0.180281, 0.282412, 0.453422, 0.738439, 1.21347", \
            "0.039692, 0.0601382, 0.0846736, 0.131291, 0.195083, 0.300585, 0.47724, 0.771664, 1.26237", \
            "0.059366, 0.0811188, 0.107222, 0.156818, 0.224687, 0.336931, 0.524875, 0.838115, 1.36018" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00625868, 0.00631468, 0.00638188, 0.00650956, 0.00668428, 0.00697324, 0.00745708, 0.00826348, 0.00960748", \
            "0.0062882, 0.0063442, 0.0064114, 0.00653908, 0.0067138, 0.00700276, 0.0074866, 0.008293, 0.009637", \
            "0.006332, 0.006388, 0.0064552, 0.00658288, 0.0067576, 0.00704656, 0.0075304, 0.0083368, 0.0096808", \
            "0.00640476, 0.00646076, 0.00652796, 0.00665564, 0.00683036, 0.00711932, 0.00760316, 0.00840956, 0.00975356", \
            "0.00655084, 0.00660684, 0.00667404, 0.00680172, 0.00697644, 0.0072654, 0.00774924, 0.00855564, 0.00989964", \
            "0.00684355, 0.00689955, 0.00696675, 0.00709443, 0.00726915, 0.00755811, 0.00804195, 0.00884835, 0.0101924", \
            "0.00742842, 0.00748442, 0.00755162, 0.0076793, 0.00785402, 0.00814298, 0.00862682, 0.00943322, 0.0107772", \
            "0.00859816, 0.00865416, 0.00872136, 0.00884904, 0.00902376, 0.00931272, 0.00979656, 0.010603, 0.011947" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00589705, 0.00594955, 0.00601255, 0.00613225, 0.00629605, 0.00656695, 0.00702055, 0.00777655, 0.00903655", \
            "0.005925, 0.0059775, 0.0060405, 0.0061602, 0.006324, 0.0065949, 0.0070485, 0.0078045, 0.0090645", \
            "0.00596647, 0.00601897, 0.00608197, 0.00620167, 0.00636547, 0.00663637, 0.00708997, 0.00784597, 0.00910597", \
            "0.00603536, 0.00608786, 0.00615086, 0.00627056, 0.00643436, 0.00670526, 0.00715886, 0.00791486, 0.00917486", \
            "0.00617367, 0.00622617, 0.00628917, 0.00640887, 0.00657267, 0.00684357, 0.00729717, 0.00805317, 0.00931317", \
            "0.00645081, 0.00650331, 0.00656631, 0.00668601, 0.00684981, 0.00712071, 0.00757431, 0.00833031, 0.00959031", \
            "0.00700457, 0.00705707, 0.00712007, 0.00723977, 0.00740357, 0.00767447, 0.00812807, 0.00888407, 0.0101441", \
            "0.00811209, 0.00816459, 0.00822759, 0.00834729, 0.00851109, 0.00878199, 0.00923559, 0.00999159, 0.0112516" \
          );
        }
      }
    }
  }
}
