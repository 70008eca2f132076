/* asdrvck_typ_1p2V_3p3V_25C: asdrvck cells, characterised by asdrvck.liberty (`make liberty`) with ngspice on the
   Magic-extracted RC netlists at mos_tt/res_typ, VDD 1.2 V, VDDIO 3.3 V, 25 C (the kit's sg13g2_io_typ_1p2V_3p3V_25C.lib corner).
   Measurement conventions and test conditions: see the docstring of asdrvck/liberty.py. */
library (asdrvck_typ_1p2V_3p3V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDIO, 3.3);
  voltage_map (VSS, 0);
  voltage_map (VSSIO, 0);
  operating_conditions (asdrvck_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : asdrvck_typ_1p2V_3p3V_25C;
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
      value : 21.3034;
      when : "IN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 21.3752;
      when : "!IN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 21.3393;
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 135.268;
      when : "IN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 113.598;
      when : "!IN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 124.433;
      related_pg_pin : VDD;
    }
    pin (IN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0975586;
      rise_capacitance : 0.0975632;
      fall_capacitance : 0.097554;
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
          "0.799788, 0.824092, 0.839742, 0.864552, 0.904838, 0.971031, 1.0809", \
          "0.83079, 0.855078, 0.870747, 0.895531, 0.93582, 1.00204, 1.1119", \
          "0.861053, 0.885356, 0.901008, 0.925816, 0.966102, 1.0323, 1.14216", \
          "0.924918, 0.949204, 0.96487, 0.989662, 1.02995, 1.09616, 1.20602", \
          "1.06361, 1.08792, 1.10357, 1.12838, 1.16867, 1.23485, 1.34472", \
          "1.35083, 1.37513, 1.39079, 1.41559, 1.45588, 1.52208, 1.63195", \
          "1.90824, 1.93256, 1.94823, 1.97304, 2.01334, 2.07955, 2.18942" \
          );
        }
        rise_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.121565, 0.159834, 0.1867, 0.23222, 0.310212, 0.443404, 0.669962", \
          "0.121912, 0.160004, 0.186677, 0.232088, 0.310194, 0.443387, 0.670025", \
          "0.121587, 0.159847, 0.186691, 0.232216, 0.310213, 0.443405, 0.669966", \
          "0.122013, 0.160011, 0.186643, 0.232015, 0.310134, 0.443345, 0.670049", \
          "0.121467, 0.159727, 0.186768, 0.232243, 0.310198, 0.443398, 0.669972", \
          "0.121762, 0.159941, 0.186666, 0.232175, 0.310217, 0.443405, 0.669997", \
          "0.121841, 0.159984, 0.186686, 0.232161, 0.310222, 0.443409, 0.670011" \
          );
        }
        cell_fall (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.592866, 0.617461, 0.632882, 0.656736, 0.694094, 0.75313, 0.848645", \
          "0.613684, 0.638029, 0.653434, 0.6773, 0.714635, 0.77367, 0.869188", \
          "0.636905, 0.661248, 0.676676, 0.700511, 0.73785, 0.796884, 0.892397", \
          "0.684692, 0.709039, 0.724457, 0.748291, 0.785627, 0.844661, 0.940173", \
          "0.770405, 0.794764, 0.810164, 0.834001, 0.871332, 0.930366, 1.02588", \
          "0.901078, 0.925429, 0.940825, 0.964675, 1.00199, 1.06097, 1.15648", \
          "1.0819, 1.10624, 1.12165, 1.14548, 1.18279, 1.2418, 1.33728" \
          );
        }
        fall_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.114422, 0.144806, 0.165787, 0.199984, 0.258832, 0.358714, 0.529734", \
          "0.114014, 0.144413, 0.165436, 0.199843, 0.258551, 0.358501, 0.529595", \
          "0.113741, 0.144399, 0.165299, 0.19987, 0.258219, 0.35831, 0.529628", \
          "0.113687, 0.144309, 0.16516, 0.199701, 0.258119, 0.358203, 0.529567", \
          "0.113692, 0.14424, 0.165014, 0.199496, 0.25806, 0.358143, 0.529502", \
          "0.113918, 0.14436, 0.165188, 0.199449, 0.258315, 0.358297, 0.529469", \
          "0.11437, 0.144925, 0.165795, 0.200234, 0.258509, 0.358475, 0.529714" \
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
          "2.19145, 2.17888, 2.17393, 2.1692, 2.1655, 2.16395, 2.16436", \
          "2.18975, 2.17717, 2.17228, 2.1675, 2.16386, 2.16225, 2.16266", \
          "2.18822, 2.17564, 2.17076, 2.16598, 2.16236, 2.16076, 2.16119", \
          "2.19406, 2.18152, 2.17666, 2.17189, 2.16826, 2.16669, 2.16713", \
          "2.23819, 2.22565, 2.22078, 2.216, 2.21236, 2.21076, 2.2112", \
          "2.37628, 2.36351, 2.35849, 2.3535, 2.34963, 2.34785, 2.34823", \
          "2.67373, 2.65912, 2.65311, 2.64684, 2.64151, 2.63831, 2.6376" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "2.31635, 2.30333, 2.29801, 2.29303, 2.28824, 2.28603, 2.28603", \
          "2.28008, 2.26669, 2.2614, 2.25604, 2.25183, 2.24971, 2.24978", \
          "2.264, 2.25065, 2.24536, 2.24008, 2.2359, 2.23384, 2.23397", \
          "2.24928, 2.23599, 2.23073, 2.22548, 2.22134, 2.21931, 2.21946", \
          "2.24409, 2.23084, 2.22559, 2.22036, 2.21625, 2.21423, 2.2144", \
          "2.25673, 2.24337, 2.23806, 2.23275, 2.22854, 2.22644, 2.22655", \
          "2.28438, 2.27071, 2.26523, 2.25969, 2.2552, 2.25286, 2.25278" \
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
          "-0.00329999, -0.0032996, -0.00330323, -0.00329923, -0.00330466, -0.00329972, -0.00329938", \
          "-0.00404929, -0.00404917, -0.00404981, -0.00404973, -0.00404927, -0.00404994, -0.00405007", \
          "-0.00438539, -0.00438562, -0.00438519, -0.00438582, -0.00438572, -0.00438563, -0.00438571", \
          "-0.00452771, -0.00452764, -0.00452756, -0.00452748, -0.00452756, -0.00452727, -0.00452728", \
          "-0.00386909, -0.00386941, -0.00386943, -0.00386903, -0.00386922, -0.00386919, -0.00386916", \
          "-0.00115915, -0.00115952, -0.00115975, -0.00115927, -0.00115939, -0.0011595, -0.00115949", \
          "0.00634325, 0.00634342, 0.00634315, 0.0063431, 0.00634329, 0.00634331, 0.0063433" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.116498, 0.116474, 0.116486, 0.116635, 0.116485, 0.11648, 0.11648", \
          "0.11561, 0.115611, 0.115611, 0.11561, 0.115611, 0.11561, 0.11561", \
          "0.115349, 0.115349, 0.115349, 0.115349, 0.115349, 0.115349, 0.115349", \
          "0.115486, 0.115485, 0.115486, 0.115486, 0.115486, 0.115486, 0.115486", \
          "0.116621, 0.116621, 0.116621, 0.116621, 0.116621, 0.116621, 0.116621", \
          "0.12002, 0.12002, 0.12002, 0.120021, 0.120021, 0.120019, 0.120019", \
          "0.128483, 0.128483, 0.128483, 0.128483, 0.128483, 0.128483, 0.128483" \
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
          "0.988959, 1.01372, 1.0294, 1.05415, 1.0945, 1.16075, 1.27063", \
          "0.999206, 1.02349, 1.03915, 1.06397, 1.10428, 1.17051, 1.28039", \
          "1.01778, 1.04207, 1.05774, 1.08254, 1.12285, 1.18909, 1.29897", \
          "1.06129, 1.08559, 1.10123, 1.12607, 1.16638, 1.23259, 1.34247", \
          "1.1435, 1.16781, 1.18346, 1.20829, 1.24859, 1.3148, 1.42468", \
          "1.27083, 1.29513, 1.3108, 1.33562, 1.37593, 1.44211, 1.552", \
          "1.44613, 1.47046, 1.48612, 1.51096, 1.55127, 1.61749, 1.72737" \
          );
        }
        rise_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.121123, 0.159755, 0.186449, 0.231819, 0.310011, 0.443264, 0.669983", \
          "0.121728, 0.159746, 0.186417, 0.231807, 0.309973, 0.443238, 0.669994", \
          "0.121724, 0.159754, 0.186427, 0.2318, 0.309987, 0.443247, 0.669992", \
          "0.121455, 0.15937, 0.186596, 0.232013, 0.309911, 0.443237, 0.669981", \
          "0.121131, 0.159471, 0.186527, 0.232049, 0.310046, 0.443297, 0.669917", \
          "0.121458, 0.159674, 0.186444, 0.231986, 0.310065, 0.443305, 0.669937", \
          "0.121377, 0.159658, 0.186814, 0.232142, 0.310163, 0.443426, 0.670023" \
          );
        }
        cell_fall (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.410156, 0.43452, 0.449953, 0.473828, 0.511216, 0.570324, 0.665916", \
          "0.441268, 0.465661, 0.481075, 0.504954, 0.542343, 0.601451, 0.697038", \
          "0.472911, 0.497242, 0.51269, 0.536555, 0.573944, 0.633049, 0.728645", \
          "0.539462, 0.563806, 0.579246, 0.603114, 0.640501, 0.699606, 0.795201", \
          "0.681451, 0.705837, 0.721247, 0.745121, 0.782502, 0.841605, 0.937191", \
          "0.976815, 1.00112, 1.01655, 1.04038, 1.07773, 1.1368, 1.23237", \
          "1.54702, 1.57131, 1.58667, 1.61047, 1.64773, 1.70667, 1.80208" \
          );
        }
        fall_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.111915, 0.142552, 0.163771, 0.198346, 0.257375, 0.357703, 0.529147", \
          "0.112062, 0.142752, 0.163714, 0.198256, 0.257305, 0.357625, 0.529149", \
          "0.111638, 0.142405, 0.163689, 0.198448, 0.257338, 0.3577, 0.529187", \
          "0.111678, 0.142314, 0.163661, 0.19835, 0.257305, 0.357664, 0.529145", \
          "0.111904, 0.142605, 0.16359, 0.198145, 0.257211, 0.357552, 0.529094", \
          "0.111776, 0.142727, 0.16364, 0.198557, 0.257255, 0.357637, 0.529233", \
          "0.116405, 0.146705, 0.167295, 0.20145, 0.259707, 0.35937, 0.530177" \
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
      value : 1.15682e+10;
      when : "DP&!DN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 1.15682e+10;
      when : "!DP&DN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 1.15682e+10;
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
      capacitance : 0.303372;
      rise_capacitance : 0.30305;
      fall_capacitance : 0.303693;
    }
    pin (DN) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.303488;
      rise_capacitance : 0.303462;
      fall_capacitance : 0.303514;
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
          "0.0750694, 0.143685, 0.246621, 0.349435, 0.520795, 0.657861, 1.06976", \
          "0.0807654, 0.129775, 0.227508, 0.329904, 0.501444, 0.638809, 1.05105", \
          "0.0943516, 0.131615, 0.216973, 0.317539, 0.488801, 0.626384, 1.03898", \
          "0.113507, 0.149541, 0.22141, 0.30764, 0.475809, 0.613182, 1.02644", \
          "0.151278, 0.17285, 0.249232, 0.331343, 0.475068, 0.608454, 1.02122", \
          "0.229227, 0.212946, 0.284142, 0.369102, 0.51773, 0.639217, 1.02522", \
          "0.386103, 0.293469, 0.34639, 0.424637, 0.572405, 0.696547, 1.07914" \
          );
        }
        rise_transition (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.140946, 0.365172, 0.696006, 1.02597, 1.57416, 2.01194, 3.32276", \
          "0.109338, 0.332402, 0.671007, 1.00657, 1.56164, 2.00318, 3.31995", \
          "0.111402, 0.316443, 0.657434, 0.991459, 1.54563, 1.98935, 3.31503", \
          "0.164091, 0.29934, 0.642852, 0.979272, 1.53324, 1.97482, 3.29809", \
          "0.301572, 0.353419, 0.636589, 0.976195, 1.52978, 1.97044, 3.29069", \
          "0.667111, 0.541977, 0.712624, 0.99742, 1.5485, 1.98566, 3.29903", \
          "1.4581, 1.16752, 1.02684, 1.21904, 1.63912, 2.06519, 3.35583" \
          );
        }
        cell_fall (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.0610849, 0.135274, 0.240952, 0.344797, 0.516745, 0.653902, 1.06404", \
          "0.0471032, 0.112849, 0.219999, 0.324856, 0.497679, 0.635113, 1.04585", \
          "0.0364269, 0.0995163, 0.205384, 0.31124, 0.48488, 0.62278, 1.034", \
          "0.018763, 0.0874655, 0.187349, 0.295053, 0.469822, 0.608255, 1.02012", \
          "-0.0071345, 0.0866084, 0.181018, 0.280761, 0.460178, 0.598769, 1.01116", \
          "-0.0545123, 0.0804767, 0.190697, 0.286634, 0.451468, 0.58899, 1.00612", \
          "-0.150707, 0.0550191, 0.196985, 0.305438, 0.468367, 0.599335, 1.00111" \
          );
        }
        fall_transition (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.139329, 0.362478, 0.688215, 1.01181, 1.54993, 1.97896, 3.25966", \
          "0.108521, 0.350516, 0.68057, 1.00707, 1.54899, 1.97935, 3.26131", \
          "0.107106, 0.344425, 0.676861, 1.00404, 1.54642, 1.97744, 3.2615", \
          "0.175126, 0.35458, 0.678537, 1.00069, 1.53929, 1.97101, 3.25879", \
          "0.325641, 0.40724, 0.699464, 1.00964, 1.53766, 1.9638, 3.24659", \
          "0.62784, 0.628082, 0.734665, 1.04051, 1.55265, 1.96922, 3.23363", \
          "1.24767, 1.07801, 0.930148, 1.11346, 1.61512, 2.01849, 3.24651" \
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
          "-0.00172479, -0.000684914, 0.00295394, 0.00425972, 0.00830434, 0.0115724, 0.0214517", \
          "-0.0275898, -0.0251621, -0.0215854, -0.0188409, -0.0143443, -0.0107543, -9.11256e-05", \
          "-0.0636582, -0.0602442, -0.0572423, -0.0544604, -0.0499986, -0.0464647, -0.0359334", \
          "-0.164411, -0.160867, -0.157995, -0.15531, -0.150887, -0.147363, -0.136829", \
          "-0.372007, -0.368747, -0.366964, -0.364671, -0.360517, -0.3571, -0.346706", \
          "-0.786732, -0.779395, -0.779651, -0.778419, -0.775106, -0.772027, -0.762083", \
          "-1.6279, -1.58451, -1.58672, -1.58759, -1.58634, -1.58422, -1.57569" \
          );
        }
        fall_power (energy_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "-0.00124648, 0.000520038, 0.00327412, 0.00591436, 0.0103155, 0.013855, 0.0244946", \
          "-0.027611, -0.0242112, -0.0213751, -0.0186127, -0.0141127, -0.0105345, 0.000151147", \
          "-0.0642794, -0.0599251, -0.0568051, -0.0539917, -0.0495011, -0.0459189, -0.0350307", \
          "-0.165811, -0.160935, -0.157778, -0.155015, -0.150526, -0.146959, -0.136567", \
          "-0.375877, -0.369227, -0.366815, -0.364399, -0.360163, -0.3567, -0.346165", \
          "-0.795699, -0.781536, -0.779611, -0.778007, -0.774534, -0.771396, -0.7613", \
          "-1.6109, -1.59527, -1.58894, -1.58769, -1.58554, -1.58321, -1.57442" \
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
          "8.50696e-06, 8.7314e-06, 9.8907e-06, 8.4932e-06, 8.24072e-06, 8.07955e-06, 7.69869e-06", \
          "-4.5109e-06, 5.89226e-06, 8.39119e-06, 9.19227e-06, 9.84283e-06, 1.0166e-05, 1.08315e-05", \
          "-1.40372e-05, 2.69888e-06, 6.49951e-06, 7.72912e-06, 8.66075e-06, 9.08201e-06, 9.83591e-06", \
          "-2.14596e-05, 2.43814e-06, 6.51385e-06, 7.72897e-06, 8.63594e-06, 9.04909e-06, 9.7971e-06", \
          "-2.91687e-05, 7.7173e-06, 9.90429e-06, 1.00866e-05, 1.01937e-05, 1.02835e-05, 1.05833e-05", \
          "-7.84445e-05, 1.73578e-05, 1.77694e-05, 1.57173e-05, 1.39105e-05, 1.32022e-05, 1.23973e-05", \
          "-0.00036538, 1.24476e-05, 3.09279e-05, 2.69173e-05, 2.17773e-05, 1.94299e-05, 1.61994e-05" \
          );
        }
        fall_power (energy_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "7.85302e-06, 1.00733e-05, 1.03997e-05, 1.04179e-05, 1.0581e-05, 1.0707e-05, 1.10503e-05", \
          "-6.39796e-06, 4.74841e-06, 7.82174e-06, 8.82208e-06, 9.60525e-06, 9.97433e-06, 1.06452e-05", \
          "-1.69097e-05, 1.60131e-06, 6.21672e-06, 7.71043e-06, 8.82174e-06, 9.32275e-06, 1.0154e-05", \
          "-2.90963e-05, 2.39062e-07, 6.00776e-06, 7.66484e-06, 8.83948e-06, 9.34614e-06, 1.01711e-05", \
          "-4.94422e-05, 1.75692e-06, 8.42666e-06, 9.62736e-06, 1.02629e-05, 1.05105e-05, 1.09347e-05", \
          "-0.00010528, -2.9415e-06, 1.18048e-05, 1.31385e-05, 1.29863e-05, 1.2734e-05, 1.23034e-05", \
          "-0.000125017, -4.40553e-05, 4.35391e-06, 1.34432e-05, 1.55899e-05, 1.53715e-05, 1.4156e-05" \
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
          "0.0760021, 0.144921, 0.249362, 0.353551, 0.52698, 0.665561, 1.08121", \
          "0.0801789, 0.130547, 0.229296, 0.333021, 0.506738, 0.645637, 1.06171", \
          "0.0930452, 0.131556, 0.218303, 0.320218, 0.493652, 0.632708, 1.04931", \
          "0.109539, 0.148831, 0.221902, 0.309608, 0.480098, 0.619051, 1.03622", \
          "0.140502, 0.170681, 0.249451, 0.332881, 0.478821, 0.613988, 1.03074", \
          "0.195945, 0.205801, 0.28249, 0.369714, 0.520663, 0.6436, 1.03388", \
          "0.309949, 0.263646, 0.335414, 0.419399, 0.571447, 0.697689, 1.08427" \
          );
        }
        rise_transition (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.14385, 0.370076, 0.703624, 1.03594, 1.58868, 2.03037, 3.35567", \
          "0.108961, 0.336021, 0.677438, 1.01613, 1.576, 2.02162, 3.3524", \
          "0.111123, 0.318893, 0.662937, 1.00004, 1.5595, 2.00811, 3.34797", \
          "0.165698, 0.302995, 0.649535, 0.989064, 1.54828, 1.99438, 3.33303", \
          "0.293884, 0.360273, 0.648903, 0.991203, 1.54985, 1.99509, 3.33101", \
          "0.578521, 0.558713, 0.734144, 1.026, 1.58125, 2.02276, 3.35232", \
          "1.07812, 1.00989, 1.07017, 1.2718, 1.70082, 2.13213, 3.4375" \
          );
        }
        cell_fall (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.0616678, 0.13688, 0.243784, 0.349067, 0.523647, 0.662888, 1.07905", \
          "0.0466416, 0.113216, 0.221888, 0.328228, 0.503674, 0.643317, 1.06001", \
          "0.035352, 0.0986688, 0.206767, 0.314062, 0.490368, 0.63032, 1.04748", \
          "0.0156449, 0.0869493, 0.188534, 0.297606, 0.474985, 0.615325, 1.03317", \
          "-0.0176287, 0.0849126, 0.181494, 0.282993, 0.465142, 0.605745, 1.02388", \
          "-0.091964, 0.0737882, 0.189709, 0.287895, 0.455771, 0.595439, 1.01804", \
          "-0.240165, 0.0232939, 0.186296, 0.301182, 0.468811, 0.602319, 1.00992" \
          );
        }
        fall_transition (delay_pad_7x7) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 3, 6, 9, 14, 18, 30");
          values ( \
          "0.14216, 0.367392, 0.695251, 1.02192, 1.5646, 1.99783, 3.2935", \
          "0.107274, 0.352557, 0.686814, 1.01595, 1.56305, 1.99752, 3.29436", \
          "0.111259, 0.347154, 0.682343, 1.0123, 1.56028, 1.99547, 3.29449", \
          "0.183824, 0.361191, 0.684544, 1.0096, 1.55411, 1.99043, 3.29354", \
          "0.35674, 0.429307, 0.712505, 1.02267, 1.55587, 1.98688, 3.28632", \
          "0.719917, 0.722452, 0.786361, 1.06675, 1.58054, 2.0012, 3.28284", \
          "1.33163, 1.41867, 1.201, 1.19392, 1.6747, 2.07368, 3.31493" \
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
      value : 1.98025e+09;
      when : "INP&!INN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 9.82817e+08;
      when : "!INP&INN";
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 1.48153e+09;
      related_pg_pin : VDDIO;
    }
    leakage_power () {
      value : 132.932;
      when : "INP&!INN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 244.978;
      when : "!INP&INN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 188.955;
      related_pg_pin : VDD;
    }
    pin (INP) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.077935;
      rise_capacitance : 0.0779736;
      fall_capacitance : 0.0778963;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.225665;
      rise_capacitance : 0.225706;
      fall_capacitance : 0.225623;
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
          "0.740625, 0.762239, 0.775945, 0.797837, 0.833348, 0.891137, 0.986089", \
          "0.745216, 0.766897, 0.780678, 0.802536, 0.838028, 0.895801, 0.990788", \
          "0.755966, 0.777591, 0.791315, 0.813163, 0.848692, 0.906474, 1.00144", \
          "0.785625, 0.807241, 0.82094, 0.842856, 0.878351, 0.936146, 1.0311", \
          "0.8575, 0.879129, 0.892857, 0.914707, 0.950233, 1.00801, 1.10298", \
          "1.00504, 1.02671, 1.04047, 1.06233, 1.09785, 1.15564, 1.25063", \
          "1.22117, 1.24285, 1.25658, 1.2785, 1.31408, 1.37193, 1.46695" \
          );
        }
        rise_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0465983, 0.0834525, 0.109346, 0.1519, 0.223879, 0.344269, 0.545534", \
          "0.0470471, 0.0832325, 0.108874, 0.151964, 0.223868, 0.344229, 0.54552", \
          "0.0468077, 0.0833585, 0.109201, 0.15182, 0.22384, 0.344262, 0.54554", \
          "0.046641, 0.0835262, 0.109364, 0.151962, 0.223873, 0.344271, 0.545524", \
          "0.0468244, 0.0833703, 0.10918, 0.151818, 0.223835, 0.344266, 0.545542", \
          "0.0468801, 0.0833699, 0.109031, 0.151936, 0.223869, 0.344286, 0.545563", \
          "0.0470115, 0.083685, 0.109627, 0.152136, 0.224141, 0.34441, 0.545706" \
          );
        }
        cell_fall (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.39979, 1.43556, 1.45509, 1.48316, 1.52455, 1.58723, 1.68628", \
          "1.406, 1.4417, 1.4612, 1.48929, 1.53067, 1.59335, 1.6924", \
          "1.41784, 1.45362, 1.47311, 1.50116, 1.54253, 1.60519, 1.70424", \
          "1.44899, 1.4847, 1.5042, 1.53226, 1.57362, 1.63628, 1.73532", \
          "1.52096, 1.55669, 1.57619, 1.60422, 1.64557, 1.70823, 1.80726", \
          "1.67179, 1.70749, 1.72699, 1.75506, 1.7964, 1.859, 1.95804", \
          "1.89443, 1.93013, 1.94962, 1.97766, 2.01901, 2.08166, 2.1807" \
          );
        }
        fall_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0974428, 0.132025, 0.153902, 0.189267, 0.249373, 0.351972, 0.529253", \
          "0.0976499, 0.132289, 0.154039, 0.189524, 0.249356, 0.352077, 0.529275", \
          "0.0972409, 0.131862, 0.153966, 0.189206, 0.249339, 0.351981, 0.529233", \
          "0.0973181, 0.132257, 0.154076, 0.189553, 0.249171, 0.352102, 0.529211", \
          "0.0972256, 0.131959, 0.15399, 0.189346, 0.249254, 0.352011, 0.529187", \
          "0.0971369, 0.132198, 0.154045, 0.189522, 0.249122, 0.352091, 0.529185", \
          "0.0975551, 0.132139, 0.15388, 0.189379, 0.249391, 0.352001, 0.529279" \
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
          "0.65287, 0.654183, 0.654952, 0.655904, 0.657001, 0.65798, 0.658508", \
          "0.600864, 0.601957, 0.602579, 0.603378, 0.604294, 0.605099, 0.605524", \
          "0.543113, 0.544029, 0.544535, 0.545214, 0.546, 0.546658, 0.547006", \
          "0.41896, 0.419614, 0.420016, 0.420527, 0.42105, 0.42151, 0.421745", \
          "0.161693, 0.16202, 0.162198, 0.162413, 0.162672, 0.162868, 0.162976", \
          "-0.322458, -0.322392, -0.322347, -0.322299, -0.32225, -0.32221, -0.322185", \
          "-1.20196, -1.20196, -1.20195, -1.20195, -1.20195, -1.20194, -1.20195" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.0059, 1.00435, 1.00341, 1.00227, 1.00088, 0.999536, 0.99873", \
          "1.0595, 1.05818, 1.05737, 1.05641, 1.05521, 1.05408, 1.05341", \
          "1.11869, 1.11756, 1.11691, 1.11604, 1.11498, 1.11402, 1.11346", \
          "1.24533, 1.24802, 1.24397, 1.2433, 1.24253, 1.24186, 1.24146", \
          "1.50961, 1.5133, 1.50888, 1.50854, 1.50815, 1.50781, 1.50761", \
          "2.04699, 2.05226, 2.04681, 2.04679, 2.04669, 2.04641, 2.04636", \
          "3.04766, 3.05528, 3.04765, 3.04725, 3.04764, 3.04764, 3.04763" \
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
          "-0.00764425, 0.00933087, 0.0208244, 0.039801, 0.0711614, 0.123147, 0.209576", \
          "-0.00767824, 0.00929413, 0.0208495, 0.0397788, 0.0711762, 0.123147, 0.209578", \
          "-0.007708, 0.00925698, 0.0208744, 0.0397484, 0.071135, 0.123135, 0.209565", \
          "-0.00763996, 0.00933495, 0.0208882, 0.0397498, 0.0711895, 0.12313, 0.209558", \
          "-0.00772204, 0.0092362, 0.0208235, 0.0398302, 0.071164, 0.123207, 0.209637", \
          "-0.00780443, 0.00915431, 0.0207103, 0.0396865, 0.0710717, 0.123076, 0.209509", \
          "-0.00812364, 0.00880451, 0.0203741, 0.0392995, 0.0706956, 0.12271, 0.209165" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0930512, 0.0770216, 0.0659622, 0.0476957, 0.0170284, -0.0343201, -0.120309", \
          "0.0930469, 0.0770203, 0.0659578, 0.0476901, 0.0170299, -0.034327, -0.120316", \
          "0.0930497, 0.0770214, 0.0659636, 0.0476953, 0.017031, -0.0343188, -0.120308", \
          "0.0930461, 0.0770118, 0.0659599, 0.0477034, 0.0170274, -0.0343112, -0.1203", \
          "0.093055, 0.0770245, 0.0659675, 0.0476904, 0.0170295, -0.034324, -0.120313", \
          "0.093056, 0.0770236, 0.0659728, 0.0476886, 0.0170235, -0.0343286, -0.120317", \
          "0.0930416, 0.077011, 0.065955, 0.0476849, 0.0170201, -0.0343297, -0.120318" \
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
          "0.740625, 0.762239, 0.775945, 0.797837, 0.833348, 0.891137, 0.986089", \
          "0.745216, 0.766897, 0.780678, 0.802536, 0.838028, 0.895801, 0.990788", \
          "0.755966, 0.777591, 0.791315, 0.813163, 0.848692, 0.906474, 1.00144", \
          "0.785625, 0.807241, 0.82094, 0.842856, 0.878351, 0.936146, 1.0311", \
          "0.8575, 0.879129, 0.892857, 0.914707, 0.950233, 1.00801, 1.10298", \
          "1.00504, 1.02671, 1.04047, 1.06233, 1.09785, 1.15564, 1.25063", \
          "1.22117, 1.24285, 1.25658, 1.2785, 1.31408, 1.37193, 1.46695" \
          );
        }
        rise_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0465983, 0.0834525, 0.109346, 0.1519, 0.223879, 0.344269, 0.545534", \
          "0.0470471, 0.0832325, 0.108874, 0.151964, 0.223868, 0.344229, 0.54552", \
          "0.0468077, 0.0833585, 0.109201, 0.15182, 0.22384, 0.344262, 0.54554", \
          "0.046641, 0.0835262, 0.109364, 0.151962, 0.223873, 0.344271, 0.545524", \
          "0.0468244, 0.0833703, 0.10918, 0.151818, 0.223835, 0.344266, 0.545542", \
          "0.0468801, 0.0833699, 0.109031, 0.151936, 0.223869, 0.344286, 0.545563", \
          "0.0470115, 0.083685, 0.109627, 0.152136, 0.224141, 0.34441, 0.545706" \
          );
        }
        cell_fall (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.39979, 1.43556, 1.45509, 1.48316, 1.52455, 1.58723, 1.68628", \
          "1.406, 1.4417, 1.4612, 1.48929, 1.53067, 1.59335, 1.6924", \
          "1.41784, 1.45362, 1.47311, 1.50116, 1.54253, 1.60519, 1.70424", \
          "1.44899, 1.4847, 1.5042, 1.53226, 1.57362, 1.63628, 1.73532", \
          "1.52096, 1.55669, 1.57619, 1.60422, 1.64557, 1.70823, 1.80726", \
          "1.67179, 1.70749, 1.72699, 1.75506, 1.7964, 1.859, 1.95804", \
          "1.89443, 1.93013, 1.94962, 1.97766, 2.01901, 2.08166, 2.1807" \
          );
        }
        fall_transition (delay_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0974428, 0.132025, 0.153902, 0.189267, 0.249373, 0.351972, 0.529253", \
          "0.0976499, 0.132289, 0.154039, 0.189524, 0.249356, 0.352077, 0.529275", \
          "0.0972409, 0.131862, 0.153966, 0.189206, 0.249339, 0.351981, 0.529233", \
          "0.0973181, 0.132257, 0.154076, 0.189553, 0.249171, 0.352102, 0.529211", \
          "0.0972256, 0.131959, 0.15399, 0.189346, 0.249254, 0.352011, 0.529187", \
          "0.0971369, 0.132198, 0.154045, 0.189522, 0.249122, 0.352091, 0.529185", \
          "0.0975551, 0.132139, 0.15388, 0.189379, 0.249391, 0.352001, 0.529279" \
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
          "0.65287, 0.654183, 0.654952, 0.655904, 0.657001, 0.65798, 0.658508", \
          "0.600864, 0.601957, 0.602579, 0.603378, 0.604294, 0.605099, 0.605524", \
          "0.543113, 0.544029, 0.544535, 0.545214, 0.546, 0.546658, 0.547006", \
          "0.41896, 0.419614, 0.420016, 0.420527, 0.42105, 0.42151, 0.421745", \
          "0.161693, 0.16202, 0.162198, 0.162413, 0.162672, 0.162868, 0.162976", \
          "-0.322458, -0.322392, -0.322347, -0.322299, -0.32225, -0.32221, -0.322185", \
          "-1.20196, -1.20196, -1.20195, -1.20195, -1.20195, -1.20194, -1.20195" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "1.0059, 1.00435, 1.00341, 1.00227, 1.00088, 0.999536, 0.99873", \
          "1.0595, 1.05818, 1.05737, 1.05641, 1.05521, 1.05408, 1.05341", \
          "1.11869, 1.11756, 1.11691, 1.11604, 1.11498, 1.11402, 1.11346", \
          "1.24533, 1.24802, 1.24397, 1.2433, 1.24253, 1.24186, 1.24146", \
          "1.50961, 1.5133, 1.50888, 1.50854, 1.50815, 1.50781, 1.50761", \
          "2.04699, 2.05226, 2.04681, 2.04679, 2.04669, 2.04641, 2.04636", \
          "3.04766, 3.05528, 3.04765, 3.04725, 3.04764, 3.04764, 3.04763" \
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
          "-0.00764425, 0.00933087, 0.0208244, 0.039801, 0.0711614, 0.123147, 0.209576", \
          "-0.00767824, 0.00929413, 0.0208495, 0.0397788, 0.0711762, 0.123147, 0.209578", \
          "-0.007708, 0.00925698, 0.0208744, 0.0397484, 0.071135, 0.123135, 0.209565", \
          "-0.00763996, 0.00933495, 0.0208882, 0.0397498, 0.0711895, 0.12313, 0.209558", \
          "-0.00772204, 0.0092362, 0.0208235, 0.0398302, 0.071164, 0.123207, 0.209637", \
          "-0.00780443, 0.00915431, 0.0207103, 0.0396865, 0.0710717, 0.123076, 0.209509", \
          "-0.00812364, 0.00880451, 0.0203741, 0.0392995, 0.0706956, 0.12271, 0.209165" \
          );
        }
        fall_power (energy_core_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0930512, 0.0770216, 0.0659622, 0.0476957, 0.0170284, -0.0343201, -0.120309", \
          "0.0930469, 0.0770203, 0.0659578, 0.0476901, 0.0170299, -0.034327, -0.120316", \
          "0.0930497, 0.0770214, 0.0659636, 0.0476953, 0.017031, -0.0343188, -0.120308", \
          "0.0930461, 0.0770118, 0.0659599, 0.0477034, 0.0170274, -0.0343112, -0.1203", \
          "0.093055, 0.0770245, 0.0659675, 0.0476904, 0.0170295, -0.034324, -0.120313", \
          "0.093056, 0.0770236, 0.0659728, 0.0476886, 0.0170235, -0.0343286, -0.120317", \
          "0.0930416, 0.077011, 0.065955, 0.0476849, 0.0170201, -0.0343297, -0.120318" \
          );
        }
      }
    }
  }
}
