/* asdrvck_slow_1p08V_3p0V_125C: asdrvck cells, characterised by asdrvck.liberty (`make liberty`) with ngspice on the
   Magic-extracted RC netlists at mos_ss/res_wcs, VDD 1.08 V, VDDIO 3.0 V, 125 C (the kit's sg13g2_io_slow_1p08V_3p0V_125C.lib corner).
   Measurement conventions and test conditions: see the docstring of asdrvck/liberty.py. */
library (asdrvck_slow_1p08V_3p0V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDIO, 3.0);
  voltage_map (VSS, 0);
  voltage_map (VSSIO, 0);
  operating_conditions (asdrvck_slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : asdrvck_slow_1p08V_3p0V_125C;
  lu_table_template (delay_core_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_core_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_pad_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 3, 6, 9, 14, 18, 30");
  }
  power_lut_template (energy_pad_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 3, 6, 9, 14, 18, 30");
  }
  cell (lshift) {
    area : 14400;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (VDDIO) {
      pg_type : primary_power;
      voltage_name : VDDIO;
    }
    pg_pin (VSSIO) {
      pg_type : primary_ground;
      voltage_name : VSSIO;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 1169.08;
      when : "IN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 1171.83;
      when : "!IN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 1170.46;
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 1249.86;
      when : "IN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 396.502;
      when : "!IN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 823.18;
      related_pg_pin : VDD;
    }
    pin (IN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0948995;
      rise_capacitance : 0.0949036;
      fall_capacitance : 0.0948953;
      input_signal_level : VDD;
      level_shifter_data_pin : true;
    }
    pin (OUT) {
      direction : output;
      function : "IN";
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      max_capacitance : 0.3;
      timing () {
        related_pin : "IN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.4618, 1.50006, 1.52464, 1.56348, 1.62635, 1.72922, 1.89953", \
          "1.49404, 1.5323, 1.55688, 1.59572, 1.65859, 1.76146, 1.93177", \
          "1.52431, 1.56257, 1.58716, 1.62601, 1.68886, 1.79173, 1.96203", \
          "1.58548, 1.62374, 1.64832, 1.68717, 1.75001, 1.85289, 2.02319", \
          "1.71927, 1.75753, 1.78211, 1.82096, 1.8838, 1.98667, 2.15697", \
          "2.01293, 2.05119, 2.07576, 2.1146, 2.17746, 2.28033, 2.45063", \
          "2.63386, 2.6721, 2.69669, 2.73553, 2.79838, 2.90123, 3.07153" \
          );
        }
        rise_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.187869, 0.248227, 0.290818, 0.362412, 0.485314, 0.694944, 1.05124", \
          "0.187853, 0.248239, 0.290825, 0.362401, 0.485314, 0.694947, 1.05126", \
          "0.18766, 0.248301, 0.290848, 0.362371, 0.485284, 0.69496, 1.05124", \
          "0.187865, 0.24807, 0.290602, 0.36249, 0.485302, 0.694955, 1.05125", \
          "0.187786, 0.248162, 0.290689, 0.362472, 0.485304, 0.694944, 1.05124", \
          "0.187866, 0.248239, 0.290826, 0.362411, 0.485317, 0.694947, 1.05126", \
          "0.187695, 0.248297, 0.290829, 0.362376, 0.485273, 0.694957, 1.05122" \
          );
        }
        cell_fall (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.14005, 1.17716, 1.20034, 1.23588, 1.29073, 1.37628, 1.51272", \
          "1.15791, 1.19496, 1.21811, 1.2536, 1.30841, 1.39379, 1.53023", \
          "1.17904, 1.21605, 1.2392, 1.27466, 1.32944, 1.4148, 1.55123", \
          "1.22616, 1.26313, 1.28626, 1.32169, 1.37643, 1.46178, 1.5982", \
          "1.32375, 1.36066, 1.38378, 1.41918, 1.4739, 1.55923, 1.69564", \
          "1.49457, 1.53143, 1.55454, 1.58993, 1.64463, 1.72989, 1.8663", \
          "1.75393, 1.79081, 1.8139, 1.84926, 1.90396, 1.98926, 2.12565" \
          );
        }
        fall_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.186069, 0.231331, 0.261743, 0.311762, 0.396171, 0.540302, 0.787583", \
          "0.185237, 0.230553, 0.261015, 0.310976, 0.395543, 0.539755, 0.787175", \
          "0.184755, 0.229859, 0.260313, 0.310653, 0.395142, 0.539465, 0.78697", \
          "0.184213, 0.229294, 0.259766, 0.310144, 0.394681, 0.5391, 0.786705", \
          "0.183604, 0.228834, 0.25944, 0.309608, 0.394268, 0.538697, 0.786429", \
          "0.183078, 0.228574, 0.259138, 0.309081, 0.393981, 0.538401, 0.786252", \
          "0.183274, 0.228707, 0.259225, 0.309227, 0.394057, 0.538482, 0.786248" \
          );
        }
      }
      internal_power () {
        related_pin : "IN";
        related_pg_pin : VDDIO;
        rise_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.88528, 1.87508, 1.87109, 1.86723, 1.86433, 1.86319, 1.86363", \
          "1.88423, 1.87402, 1.87004, 1.86616, 1.86327, 1.86211, 1.86258", \
          "1.88156, 1.87136, 1.86739, 1.86352, 1.86064, 1.85948, 1.85998", \
          "1.87662, 1.86645, 1.86249, 1.85864, 1.85579, 1.85466, 1.85521", \
          "1.87946, 1.86934, 1.8654, 1.86159, 1.85877, 1.85768, 1.85827", \
          "1.91577, 1.90569, 1.90178, 1.898, 1.89521, 1.89414, 1.89477", \
          "2.03475, 2.02474, 2.02086, 2.01709, 2.01431, 2.01324, 2.01387" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.98762, 1.97669, 1.97234, 1.96793, 1.96444, 1.96311, 1.96292", \
          "1.96627, 1.95542, 1.95111, 1.94677, 1.94337, 1.94168, 1.94166", \
          "1.95297, 1.94216, 1.93787, 1.93359, 1.93024, 1.92861, 1.92869", \
          "1.93742, 1.92668, 1.92242, 1.91819, 1.91489, 1.91333, 1.91351", \
          "1.92322, 1.91254, 1.90832, 1.90413, 1.90089, 1.89939, 1.89966", \
          "1.91811, 1.90749, 1.9033, 1.89915, 1.89595, 1.89449, 1.89481", \
          "1.92896, 1.91831, 1.91409, 1.90991, 1.90667, 1.90517, 1.90546" \
          );
        }
      }
      internal_power () {
        related_pin : "IN";
        related_pg_pin : VDD;
        rise_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "-0.00236094, -0.0023608, -0.00236243, -0.00236073, -0.00236283, -0.00236096, -0.00236066", \
          "-0.00282249, -0.0028223, -0.0028226, -0.00282255, -0.00282234, -0.00282277, -0.00282272", \
          "-0.00309463, -0.00309458, -0.00309436, -0.00309464, -0.00309463, -0.00309461, -0.00309456", \
          "-0.0033725, -0.00337258, -0.00337249, -0.00337224, -0.00337246, -0.00337223, -0.00337217", \
          "-0.00340659, -0.00340658, -0.00340658, -0.00340659, -0.00340659, -0.00340661, -0.00340659", \
          "-0.00266174, -0.00266173, -0.00266174, -0.00266174, -0.00266174, -0.00266174, -0.00266173", \
          "-5.57656e-05, -5.57649e-05, -5.57653e-05, -5.57602e-05, -5.57741e-05, -5.57646e-05, -5.57649e-05" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0916033, 0.0916021, 0.0916083, 0.0916052, 0.0916068, 0.0916764, 0.0916769", \
          "0.0910669, 0.0910674, 0.0910675, 0.0910673, 0.0910676, 0.0910672, 0.0910674", \
          "0.0907635, 0.0907638, 0.0907641, 0.0907638, 0.0907638, 0.0907639, 0.0907641", \
          "0.0905405, 0.0905405, 0.0905406, 0.0905409, 0.0905407, 0.0905409, 0.090541", \
          "0.0906579, 0.0906579, 0.0906579, 0.0906579, 0.0906579, 0.0906579, 0.0906579", \
          "0.0915773, 0.0915773, 0.0915773, 0.0915774, 0.0915774, 0.091577, 0.091577", \
          "0.0943277, 0.0943277, 0.0943277, 0.0943277, 0.0943277, 0.0943277, 0.0943277" \
          );
        }
      }
    }
    pin (OUTB) {
      direction : output;
      function : "!IN";
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      max_capacitance : 0.3;
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.77669, 1.81496, 1.83956, 1.87843, 1.94132, 2.04445, 2.21479", \
          "1.78407, 1.82234, 1.84692, 1.8858, 1.94869, 2.0516, 2.22193", \
          "1.79875, 1.83702, 1.86161, 1.90048, 1.96335, 2.06626, 2.23659", \
          "1.83838, 1.87665, 1.90123, 1.9401, 2.00298, 2.10588, 2.27621", \
          "1.92906, 1.96732, 1.9919, 2.03078, 2.09364, 2.19654, 2.36687", \
          "2.09419, 2.13244, 2.15703, 2.19591, 2.25879, 2.36163, 2.53195", \
          "2.3479, 2.38616, 2.41074, 2.44961, 2.51247, 2.61538, 2.7857" \
          );
        }
        rise_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.187203, 0.247871, 0.290469, 0.362038, 0.485037, 0.694772, 1.05113", \
          "0.187362, 0.247829, 0.290457, 0.362071, 0.485058, 0.694775, 1.05116", \
          "0.187426, 0.24768, 0.290192, 0.362179, 0.48505, 0.69479, 1.05116", \
          "0.187452, 0.247749, 0.290409, 0.362139, 0.485058, 0.694778, 1.05117", \
          "0.187306, 0.247755, 0.290326, 0.362158, 0.485062, 0.694777, 1.05114", \
          "0.187243, 0.247888, 0.290488, 0.362054, 0.485053, 0.694793, 1.05115", \
          "0.187484, 0.247707, 0.290299, 0.36219, 0.485043, 0.694799, 1.05117" \
          );
        }
        cell_fall (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.832534, 0.86926, 0.892302, 0.927602, 0.982259, 1.06758, 1.20404", \
          "0.864504, 0.901231, 0.924274, 0.959575, 1.01423, 1.09955, 1.23601", \
          "0.89592, 0.932664, 0.95569, 0.990988, 1.04564, 1.13096, 1.26742", \
          "0.960676, 0.997368, 1.0204, 1.05568, 1.11033, 1.19563, 1.33209", \
          "1.09933, 1.13604, 1.15904, 1.19431, 1.24894, 1.33423, 1.4707", \
          "1.39815, 1.43484, 1.45782, 1.49308, 1.54769, 1.63298, 1.76944", \
          "2.0305, 2.0671, 2.09007, 2.12529, 2.17987, 2.26512, 2.40156" \
          );
        }
        fall_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.180444, 0.225994, 0.256714, 0.307014, 0.392169, 0.537064, 0.785376", \
          "0.180476, 0.226009, 0.25673, 0.307029, 0.39218, 0.537075, 0.785384", \
          "0.180491, 0.225963, 0.256626, 0.306966, 0.392155, 0.537053, 0.785333", \
          "0.180015, 0.225702, 0.25642, 0.30675, 0.391945, 0.536872, 0.785242", \
          "0.18005, 0.225324, 0.25601, 0.30652, 0.39165, 0.536717, 0.785091", \
          "0.179701, 0.225, 0.255697, 0.306212, 0.391391, 0.536508, 0.784944", \
          "0.178896, 0.224314, 0.255119, 0.305643, 0.390927, 0.536112, 0.784691" \
          );
        }
      }
    }
  }
  cell (lvds_tx) {
    area : 28800;
    dont_use : true;
    pg_pin (VDDIO) {
      pg_type : primary_power;
      voltage_name : VDDIO;
    }
    pg_pin (VSSIO) {
      pg_type : primary_ground;
      voltage_name : VSSIO;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 1.03404e+10;
      when : "DP&!DN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 1.03404e+10;
      when : "!DP&DN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 1.03404e+10;
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : -0;
      when : "DP&!DN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : -0;
      when : "!DP&DN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : -0;
      related_pg_pin : VDD;
    }
    pin (DP) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.305529;
      rise_capacitance : 0.305237;
      fall_capacitance : 0.30582;
    }
    pin (DN) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.306095;
      rise_capacitance : 0.306251;
      fall_capacitance : 0.305938;
    }
    pin (VBP) {
      /* analog bias input: no timing */
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (VBN) {
      /* analog bias input: no timing */
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (OUTP) {
      direction : output;
      function : "!DN";
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      max_capacitance : 30;
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.0714029, 0.137793, 0.239287, 0.340803, 0.509834, 0.645257, 1.05207", \
          "0.0764277, 0.127076, 0.222321, 0.323114, 0.492212, 0.627812, 1.03489", \
          "0.0842854, 0.13035, 0.215088, 0.313802, 0.482623, 0.618186, 1.02547", \
          "0.0941839, 0.145708, 0.222741, 0.308625, 0.473409, 0.60854, 1.01573", \
          "0.110137, 0.162848, 0.247961, 0.332432, 0.476164, 0.606313, 1.01138", \
          "0.114921, 0.182734, 0.275084, 0.366221, 0.517041, 0.637754, 1.016", \
          "0.0200259, 0.160286, 0.291606, 0.396676, 0.558107, 0.685683, 1.06556" \
          );
        }
        rise_transition (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.13858, 0.361156, 0.691667, 1.02005, 1.56608, 2.00219, 3.3076", \
          "0.115687, 0.33078, 0.664065, 0.99774, 1.55017, 1.98982, 3.30155", \
          "0.128162, 0.317223, 0.652578, 0.984591, 1.53489, 1.97465, 3.29346", \
          "0.18455, 0.308337, 0.640281, 0.97363, 1.52303, 1.96122, 3.27484", \
          "0.268337, 0.379076, 0.644604, 0.975464, 1.52147, 1.95723, 3.26512", \
          "0.423653, 0.550353, 0.755426, 1.02088, 1.55352, 1.98161, 3.27305", \
          "0.898905, 0.956473, 1.10248, 1.31151, 1.71051, 2.10393, 3.34877" \
          );
        }
        cell_fall (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.0617193, 0.133658, 0.238497, 0.341806, 0.51309, 0.649603, 1.05771", \
          "0.0576012, 0.116444, 0.221816, 0.326093, 0.49807, 0.634831, 1.04358", \
          "0.0528953, 0.112998, 0.212928, 0.317891, 0.490445, 0.627608, 1.03672", \
          "0.0466779, 0.114348, 0.209747, 0.311008, 0.483944, 0.62128, 1.03092", \
          "0.0379509, 0.123112, 0.221583, 0.31898, 0.486976, 0.623769, 1.03279", \
          "0.0326087, 0.139996, 0.249118, 0.349621, 0.515126, 0.647559, 1.0509", \
          "0.0628888, 0.186269, 0.303269, 0.408856, 0.578244, 0.713128, 1.11244" \
          );
        }
        fall_transition (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.134826, 0.35577, 0.679079, 1.00077, 1.53487, 1.96059, 3.23038", \
          "0.109568, 0.350027, 0.675913, 0.998936, 1.53772, 1.9656, 3.23784", \
          "0.124372, 0.357326, 0.681881, 1.00287, 1.53884, 1.96659, 3.24377", \
          "0.203229, 0.388837, 0.706528, 1.0207, 1.54952, 1.97482, 3.24936", \
          "0.381635, 0.501064, 0.778832, 1.07666, 1.58931, 2.00598, 3.26875", \
          "3.28582, 0.823498, 0.985091, 1.24122, 1.71535, 2.11311, 3.34275", \
          "5.81163, 4.4114, 1.74482, 1.77448, 2.11493, 2.45738, 3.59739" \
          );
        }
      }
      internal_power () {
        related_pin : "DN";
        related_pg_pin : VDDIO;
        rise_power (energy_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "-0.00431466, -0.000334198, 0.00654076, 0.0129206, 0.0232685, 0.0315574, 0.0564437", \
          "-0.0621401, -0.0531004, -0.0453634, -0.0384961, -0.027543, -0.0189326, 0.00659126", \
          "-0.141327, -0.129322, -0.120398, -0.11314, -0.101921, -0.0932157, -0.0675888", \
          "-0.351683, -0.3352, -0.324677, -0.316846, -0.305189, -0.296299, -0.270389", \
          "-0.779527, -0.755556, -0.743126, -0.734673, -0.722536, -0.713447, -0.687229", \
          "-1.63616, -1.593, -1.57522, -1.56549, -1.55269, -1.54336, -1.5168", \
          "-3.33374, -3.25333, -3.21526, -3.19993, -3.18444, -3.17448, -3.14747" \
          );
        }
        fall_power (energy_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "-0.0035568, 0.0010755, 0.00662254, 0.0158223, 0.0269515, 0.0357823, 0.0622702", \
          "-0.0626539, -0.0529868, -0.0454625, -0.0385134, -0.0274961, -0.018844, 0.00686125", \
          "-0.142166, -0.129837, -0.119975, -0.112497, -0.101053, -0.0922094, -0.065678", \
          "-0.352987, -0.336496, -0.325055, -0.316836, -0.304864, -0.295816, -0.270055", \
          "-0.780888, -0.758798, -0.74478, -0.735584, -0.722863, -0.713509, -0.686761", \
          "-1.63023, -1.60029, -1.58013, -1.56871, -1.55451, -1.54458, -1.51703", \
          "-3.28513, -3.26022, -3.22946, -3.21138, -3.19223, -3.1805, -3.15072" \
          );
        }
      }
      internal_power () {
        related_pin : "DN";
        related_pg_pin : VDD;
        rise_power (energy_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "1.04023e-05, 1.29675e-05, 1.29747e-05, 1.30503e-05, 1.31661e-05, 1.32357e-05, 1.34126e-05", \
          "-2.48744e-05, -2.21432e-06, 5.38584e-06, 8.10962e-06, 1.01656e-05, 1.1048e-05, 1.2459e-05", \
          "-5.26908e-05, -1.47903e-05, -1.448e-06, 3.37495e-06, 6.97852e-06, 8.48915e-06, 1.0785e-05", \
          "-9.42355e-05, -3.36173e-05, -1.15668e-05, -3.53874e-06, 2.443e-06, 4.92425e-06, 8.59433e-06", \
          "-0.000155297, -6.20341e-05, -2.68935e-05, -1.40127e-05, -4.43438e-06, -4.81336e-07, 5.28149e-06", \
          "-0.000259449, -0.000118714, -5.74708e-05, -3.47825e-05, -1.79649e-05, -1.10758e-05, -1.16243e-06", \
          "-0.000328001, -0.000236799, -0.000126558, -8.17642e-05, -4.82383e-05, -3.45956e-05, -1.52616e-05" \
          );
        }
        fall_power (energy_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "6.89535e-06, 1.11497e-05, 1.17034e-05, 1.40481e-05, 1.4748e-05, 1.51919e-05, 1.63884e-05", \
          "-2.21052e-05, -2.49791e-06, 5.10346e-06, 8.01514e-06, 1.02525e-05, 1.12221e-05, 1.27668e-05", \
          "-4.50977e-05, -1.39285e-05, -8.37682e-07, 4.1215e-06, 7.90411e-06, 9.50931e-06, 1.1969e-05", \
          "-7.88805e-05, -3.30544e-05, -1.19667e-05, -3.80028e-06, 2.4298e-06, 5.05047e-06, 8.95187e-06", \
          "-0.000121267, -5.94961e-05, -2.7373e-05, -1.45045e-05, -4.62614e-06, -4.83002e-07, 5.61278e-06", \
          "-0.000165504, -0.000105322, -5.69041e-05, -3.55304e-05, -1.86517e-05, -1.15267e-05, -1.11485e-06", \
          "-0.000147392, -0.000155403, -0.000108959, -7.68832e-05, -4.77872e-05, -3.47839e-05, -1.53842e-05" \
          );
        }
      }
    }
    pin (OUTN) {
      direction : output;
      function : "!DP";
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      max_capacitance : 30;
      timing () {
        related_pin : "DP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.0714545, 0.139192, 0.243222, 0.347112, 0.519828, 0.657992, 1.07213", \
          "0.0757685, 0.126668, 0.223814, 0.326733, 0.49952, 0.637751, 1.05237", \
          "0.0820166, 0.129026, 0.214695, 0.315336, 0.487562, 0.625993, 1.04086", \
          "0.0896777, 0.141499, 0.220217, 0.307031, 0.475031, 0.612861, 1.02778", \
          "0.103573, 0.15502, 0.241089, 0.327257, 0.473408, 0.605936, 1.0187", \
          "0.112861, 0.168894, 0.261638, 0.353729, 0.507306, 0.630227, 1.01519", \
          "0.089295, 0.154797, 0.271015, 0.374999, 0.537361, 0.666455, 1.05258" \
          );
        }
        rise_transition (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.140087, 0.367281, 0.700889, 1.03242, 1.58396, 2.02482, 3.34728", \
          "0.114635, 0.32969, 0.667677, 1.00564, 1.56465, 2.00931, 3.33749", \
          "0.126828, 0.311294, 0.651284, 0.98779, 1.54469, 1.99064, 3.32665", \
          "0.177601, 0.301958, 0.633239, 0.970191, 1.5261, 1.96992, 3.30167", \
          "0.242458, 0.372916, 0.631734, 0.963462, 1.51506, 1.95583, 3.28165", \
          "0.34948, 0.514716, 0.737188, 0.99489, 1.52842, 1.96007, 3.26755", \
          "0.58734, 0.752946, 0.998405, 1.2364, 1.6489, 2.03141, 3.28776" \
          );
        }
        cell_fall (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.061756, 0.135326, 0.242972, 0.348798, 0.524123, 0.663903, 1.08181", \
          "0.0564732, 0.115399, 0.223277, 0.329966, 0.505995, 0.646088, 1.06456", \
          "0.0509955, 0.111235, 0.212164, 0.319452, 0.496015, 0.636325, 1.05529", \
          "0.0419469, 0.109891, 0.206286, 0.309125, 0.485777, 0.626324, 1.04555", \
          "0.0294625, 0.114118, 0.213624, 0.312369, 0.483638, 0.623324, 1.0417", \
          "0.0293253, 0.122598, 0.232948, 0.334792, 0.503018, 0.638033, 1.04983", \
          "0.172325, 0.178374, 0.27611, 0.380287, 0.550972, 0.687793, 1.09475" \
          );
        }
        fall_transition (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.13684, 0.361187, 0.687925, 1.01257, 1.55222, 1.98286, 3.27035", \
          "0.106731, 0.348408, 0.679498, 1.00687, 1.55172, 1.9844, 3.27371", \
          "0.123214, 0.351564, 0.681143, 1.00628, 1.54854, 1.98209, 3.27623", \
          "0.202519, 0.381605, 0.700201, 1.0178, 1.55288, 1.98374, 3.27649", \
          "0.369328, 0.503154, 0.769932, 1.06657, 1.58303, 2.0046, 3.28564", \
          "0.678803, 0.798652, 0.978321, 1.21737, 1.69057, 2.09136, 3.33742", \
          "5.91861, 3.18644, 1.4025, 1.60903, 2.01354, 2.36925, 3.53304" \
          );
        }
      }
    }
  }
  cell (lvds_rx) {
    area : 14400;
    dont_use : true;
    pg_pin (VDDIO) {
      pg_type : primary_power;
      voltage_name : VDDIO;
    }
    pg_pin (VSSIO) {
      pg_type : primary_ground;
      voltage_name : VSSIO;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 1.7659e+09;
      when : "INP&!INN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 8.7247e+08;
      when : "!INP&INN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 1.31918e+09;
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 424.382;
      when : "INP&!INN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1680.4;
      when : "!INP&INN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1052.39;
      related_pg_pin : VDD;
    }
    pin (INP) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.078142;
      rise_capacitance : 0.0782138;
      fall_capacitance : 0.0780703;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.212574;
      rise_capacitance : 0.212629;
      fall_capacitance : 0.212519;
    }
    pin (VBP) {
      /* analog bias input: no timing */
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (OUT) {
      direction : output;
      function : "INP";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.974697, 1.00901, 1.03072, 1.06518, 1.12107, 1.21201, 1.36162", \
          "0.978261, 1.01254, 1.03424, 1.06873, 1.12459, 1.21553, 1.36514", \
          "0.986842, 1.02112, 1.04282, 1.07731, 1.13317, 1.22411, 1.37372", \
          "1.01253, 1.04682, 1.06853, 1.103, 1.15887, 1.24981, 1.39942", \
          "1.07902, 1.11329, 1.13499, 1.16949, 1.22534, 1.31629, 1.4659", \
          "1.22642, 1.26072, 1.28242, 1.3169, 1.37278, 1.46372, 1.61334", \
          "1.46742, 1.50179, 1.52352, 1.55799, 1.61392, 1.70492, 1.85455" \
          );
        }
        rise_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0722877, 0.128982, 0.168596, 0.234358, 0.344785, 0.529495, 0.839019", \
          "0.0720432, 0.128799, 0.168556, 0.23433, 0.344825, 0.529405, 0.838973", \
          "0.072087, 0.128827, 0.168538, 0.234334, 0.344827, 0.529401, 0.83897", \
          "0.0718702, 0.128648, 0.168636, 0.234289, 0.344823, 0.52944, 0.838991", \
          "0.0721722, 0.128883, 0.1685, 0.234342, 0.344832, 0.529409, 0.838973", \
          "0.0719183, 0.128703, 0.16864, 0.234331, 0.344835, 0.529447, 0.838996", \
          "0.0722719, 0.129017, 0.168699, 0.234614, 0.345001, 0.529634, 0.839123" \
          );
        }
        cell_fall (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.67497, 1.73249, 1.76393, 1.80928, 1.87649, 1.97905, 2.14213", \
          "1.68029, 1.7378, 1.76919, 1.81453, 1.8817, 1.98423, 2.1473", \
          "1.69081, 1.74827, 1.77966, 1.82498, 1.89212, 1.99462, 2.15768", \
          "1.72047, 1.77787, 1.80923, 1.85451, 1.92162, 2.0241, 2.18714", \
          "1.7928, 1.85019, 1.88153, 1.92679, 1.99387, 2.09631, 2.25934", \
          "1.94712, 2.00451, 2.03583, 2.08108, 2.14816, 2.25054, 2.41355", \
          "2.18826, 2.24563, 2.27696, 2.32221, 2.38927, 2.49171, 2.65473" \
          );
        }
        fall_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.155484, 0.210457, 0.245642, 0.302778, 0.400063, 0.567462, 0.856431", \
          "0.155547, 0.210513, 0.245592, 0.302922, 0.399933, 0.567511, 0.856414", \
          "0.155443, 0.210288, 0.245566, 0.302865, 0.400027, 0.56749, 0.856409", \
          "0.155469, 0.210563, 0.245661, 0.302798, 0.400067, 0.567444, 0.856435", \
          "0.155456, 0.210303, 0.245575, 0.302862, 0.400027, 0.567491, 0.856408", \
          "0.155421, 0.210643, 0.245614, 0.302878, 0.400001, 0.567458, 0.856412", \
          "0.15551, 0.210385, 0.245541, 0.302908, 0.399983, 0.567516, 0.856409" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        related_pg_pin : VDDIO;
        rise_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.413065, 0.415635, 0.417139, 0.419205, 0.421738, 0.424329, 0.426077", \
          "0.368408, 0.370636, 0.371938, 0.373721, 0.375938, 0.378158, 0.379632", \
          "0.319309, 0.321252, 0.322387, 0.323936, 0.325911, 0.327804, 0.329054", \
          "0.212831, 0.214323, 0.215237, 0.216467, 0.217936, 0.219318, 0.220227", \
          "-0.0122306, -0.0113498, -0.0108458, -0.0101733, -0.00937407, -0.00863527, -0.00815253", \
          "-0.451299, -0.45104, -0.450889, -0.450705, -0.45048, -0.450282, -0.45015", \
          "-1.25001, -1.24999, -1.24998, -1.24997, -1.24996, -1.24994, -1.24993" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.881411, 0.879651, 0.87856, 0.877145, 0.875309, 0.873348, 0.871927", \
          "0.928379, 0.926821, 0.925843, 0.924608, 0.92297, 0.921251, 0.920027", \
          "0.980019, 0.978632, 0.977811, 0.976668, 0.975181, 0.973684, 0.972622", \
          "1.09214, 1.09418, 1.09035, 1.08941, 1.08826, 1.08712, 1.08631", \
          "1.32984, 1.33284, 1.32874, 1.32819, 1.32751, 1.32685, 1.32639", \
          "1.81676, 1.8213, 1.81639, 1.81627, 1.81605, 1.81565, 1.8155", \
          "2.73684, 2.74359, 2.73681, 2.73644, 2.73677, 2.73676, 2.73675" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        related_pg_pin : VDD;
        rise_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "-0.00543558, 0.00827921, 0.0176503, 0.032962, 0.0583715, 0.100468, 0.170471", \
          "-0.00543629, 0.00828202, 0.0176428, 0.0329595, 0.0583692, 0.100461, 0.170464", \
          "-0.00543888, 0.0082785, 0.0176458, 0.0329579, 0.0583659, 0.100462, 0.170465", \
          "-0.00543267, 0.00828533, 0.0176466, 0.0329554, 0.0583695, 0.100459, 0.170462", \
          "-0.00543662, 0.00827851, 0.0176416, 0.0329522, 0.0583631, 0.100455, 0.170459", \
          "-0.0054742, 0.00823898, 0.0176055, 0.0329127, 0.0583207, 0.100416, 0.170421", \
          "-0.00568119, 0.00802689, 0.017387, 0.0327013, 0.058113, 0.100215, 0.170228" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0746955, 0.0617773, 0.0528352, 0.0380454, 0.013211, -0.0283746, -0.0980189", \
          "0.074695, 0.0617769, 0.052835, 0.0380451, 0.0132113, -0.0283753, -0.098019", \
          "0.0746947, 0.0617766, 0.0528353, 0.038045, 0.0132106, -0.0283754, -0.0980191", \
          "0.0746949, 0.0617766, 0.0528351, 0.0380451, 0.0132105, -0.0283748, -0.0980192", \
          "0.074694, 0.0617757, 0.0528343, 0.0380451, 0.0132102, -0.0283754, -0.098019", \
          "0.0746932, 0.0617748, 0.0528336, 0.0380429, 0.0132088, -0.0283774, -0.0980219", \
          "0.0746815, 0.061763, 0.0528221, 0.038032, 0.0131967, -0.0283888, -0.0980328" \
          );
        }
      }
      timing () {
        related_pin : "INN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.974697, 1.00901, 1.03072, 1.06518, 1.12107, 1.21201, 1.36162", \
          "0.978261, 1.01254, 1.03424, 1.06873, 1.12459, 1.21553, 1.36514", \
          "0.986842, 1.02112, 1.04282, 1.07731, 1.13317, 1.22411, 1.37372", \
          "1.01253, 1.04682, 1.06853, 1.103, 1.15887, 1.24981, 1.39942", \
          "1.07902, 1.11329, 1.13499, 1.16949, 1.22534, 1.31629, 1.4659", \
          "1.22642, 1.26072, 1.28242, 1.3169, 1.37278, 1.46372, 1.61334", \
          "1.46742, 1.50179, 1.52352, 1.55799, 1.61392, 1.70492, 1.85455" \
          );
        }
        rise_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0722877, 0.128982, 0.168596, 0.234358, 0.344785, 0.529495, 0.839019", \
          "0.0720432, 0.128799, 0.168556, 0.23433, 0.344825, 0.529405, 0.838973", \
          "0.072087, 0.128827, 0.168538, 0.234334, 0.344827, 0.529401, 0.83897", \
          "0.0718702, 0.128648, 0.168636, 0.234289, 0.344823, 0.52944, 0.838991", \
          "0.0721722, 0.128883, 0.1685, 0.234342, 0.344832, 0.529409, 0.838973", \
          "0.0719183, 0.128703, 0.16864, 0.234331, 0.344835, 0.529447, 0.838996", \
          "0.0722719, 0.129017, 0.168699, 0.234614, 0.345001, 0.529634, 0.839123" \
          );
        }
        cell_fall (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.67497, 1.73249, 1.76393, 1.80928, 1.87649, 1.97905, 2.14213", \
          "1.68029, 1.7378, 1.76919, 1.81453, 1.8817, 1.98423, 2.1473", \
          "1.69081, 1.74827, 1.77966, 1.82498, 1.89212, 1.99462, 2.15768", \
          "1.72047, 1.77787, 1.80923, 1.85451, 1.92162, 2.0241, 2.18714", \
          "1.7928, 1.85019, 1.88153, 1.92679, 1.99387, 2.09631, 2.25934", \
          "1.94712, 2.00451, 2.03583, 2.08108, 2.14816, 2.25054, 2.41355", \
          "2.18826, 2.24563, 2.27696, 2.32221, 2.38927, 2.49171, 2.65473" \
          );
        }
        fall_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.155484, 0.210457, 0.245642, 0.302778, 0.400063, 0.567462, 0.856431", \
          "0.155547, 0.210513, 0.245592, 0.302922, 0.399933, 0.567511, 0.856414", \
          "0.155443, 0.210288, 0.245566, 0.302865, 0.400027, 0.56749, 0.856409", \
          "0.155469, 0.210563, 0.245661, 0.302798, 0.400067, 0.567444, 0.856435", \
          "0.155456, 0.210303, 0.245575, 0.302862, 0.400027, 0.567491, 0.856408", \
          "0.155421, 0.210643, 0.245614, 0.302878, 0.400001, 0.567458, 0.856412", \
          "0.15551, 0.210385, 0.245541, 0.302908, 0.399983, 0.567516, 0.856409" \
          );
        }
      }
      internal_power () {
        related_pin : "INN";
        related_pg_pin : VDDIO;
        rise_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.413065, 0.415635, 0.417139, 0.419205, 0.421738, 0.424329, 0.426077", \
          "0.368408, 0.370636, 0.371938, 0.373721, 0.375938, 0.378158, 0.379632", \
          "0.319309, 0.321252, 0.322387, 0.323936, 0.325911, 0.327804, 0.329054", \
          "0.212831, 0.214323, 0.215237, 0.216467, 0.217936, 0.219318, 0.220227", \
          "-0.0122306, -0.0113498, -0.0108458, -0.0101733, -0.00937407, -0.00863527, -0.00815253", \
          "-0.451299, -0.45104, -0.450889, -0.450705, -0.45048, -0.450282, -0.45015", \
          "-1.25001, -1.24999, -1.24998, -1.24997, -1.24996, -1.24994, -1.24993" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.881411, 0.879651, 0.87856, 0.877145, 0.875309, 0.873348, 0.871927", \
          "0.928379, 0.926821, 0.925843, 0.924608, 0.92297, 0.921251, 0.920027", \
          "0.980019, 0.978632, 0.977811, 0.976668, 0.975181, 0.973684, 0.972622", \
          "1.09214, 1.09418, 1.09035, 1.08941, 1.08826, 1.08712, 1.08631", \
          "1.32984, 1.33284, 1.32874, 1.32819, 1.32751, 1.32685, 1.32639", \
          "1.81676, 1.8213, 1.81639, 1.81627, 1.81605, 1.81565, 1.8155", \
          "2.73684, 2.74359, 2.73681, 2.73644, 2.73677, 2.73676, 2.73675" \
          );
        }
      }
      internal_power () {
        related_pin : "INN";
        related_pg_pin : VDD;
        rise_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "-0.00543558, 0.00827921, 0.0176503, 0.032962, 0.0583715, 0.100468, 0.170471", \
          "-0.00543629, 0.00828202, 0.0176428, 0.0329595, 0.0583692, 0.100461, 0.170464", \
          "-0.00543888, 0.0082785, 0.0176458, 0.0329579, 0.0583659, 0.100462, 0.170465", \
          "-0.00543267, 0.00828533, 0.0176466, 0.0329554, 0.0583695, 0.100459, 0.170462", \
          "-0.00543662, 0.00827851, 0.0176416, 0.0329522, 0.0583631, 0.100455, 0.170459", \
          "-0.0054742, 0.00823898, 0.0176055, 0.0329127, 0.0583207, 0.100416, 0.170421", \
          "-0.00568119, 0.00802689, 0.017387, 0.0327013, 0.058113, 0.100215, 0.170228" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0746955, 0.0617773, 0.0528352, 0.0380454, 0.013211, -0.0283746, -0.0980189", \
          "0.074695, 0.0617769, 0.052835, 0.0380451, 0.0132113, -0.0283753, -0.098019", \
          "0.0746947, 0.0617766, 0.0528353, 0.038045, 0.0132106, -0.0283754, -0.0980191", \
          "0.0746949, 0.0617766, 0.0528351, 0.0380451, 0.0132105, -0.0283748, -0.0980192", \
          "0.074694, 0.0617757, 0.0528343, 0.0380451, 0.0132102, -0.0283754, -0.098019", \
          "0.0746932, 0.0617748, 0.0528336, 0.0380429, 0.0132088, -0.0283774, -0.0980219", \
          "0.0746815, 0.061763, 0.0528221, 0.038032, 0.0131967, -0.0283888, -0.0980328" \
          );
        }
      }
    }
  }
}
