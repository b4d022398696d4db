library ("ttw_sky130_fd_sc_hd__clkinv_8_tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  in_place_swap_mode : "match_footprint";
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  lu_table_template ("constraint_3_0_1") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3");
  }
  lu_table_template ("del_1_7_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("vio_3_3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__clkinv_8") {
    area : 16.2656;
    cell_leakage_power : 0.016636858;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.00057900247;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.032694713;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.017940833;
      rise_capacitance : 0.017931389;
      fall_capacitance : 0.017950278;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      max_capacitance : 1.38154;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154");
          values ("0.01108427, 0.01212658, 0.01587449, 0.02849961, 0.07321073, 0.2391763, 0.8602337", \
            "0.01654414, 0.01792412, 0.0217086, 0.0342168, 0.07913219, 0.2452243, 0.86633", \
            "0.02454569, 0.02673405, 0.03311052, 0.04799781, 0.09291201, 0.2591801, 0.8803843", \
            "0.03700643, 0.04058969, 0.05104508, 0.07509554, 0.1250578, 0.2914154, 0.912714", \
            "0.05669109, 0.06245433, 0.07930644, 0.1187425, 0.1953213, 0.36605, 0.9873947", \
            "0.09053394, 0.09916809, 0.1250607, 0.1880829, 0.3129918, 0.5391405, 1.159849", \
            "0.1538802, 0.1661296, 0.2040629, 0.3003623, 0.5012061, 0.8667025, 1.558639");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154");
          values ("0.01162228, 0.01278724, 0.01689223, 0.03049055, 0.07749548, 0.251114, 0.9006846", \
            "0.01531217, 0.01673763, 0.02101112, 0.03467937, 0.08211819, 0.2559586, 0.9055953", \
            "0.01991976, 0.02209425, 0.02874746, 0.04529909, 0.09296867, 0.2671661, 0.9169431", \
            "0.02452881, 0.02794041, 0.03829611, 0.06387424, 0.1186956, 0.2931334, 0.9431311", \
            "0.02579118, 0.03103349, 0.047297, 0.08724354, 0.1707499, 0.353505, 1.003559", \
            "0.0158, 0.02381377, 0.04880015, 0.1107723, 0.2409597, 0.492646, 1.143524", \
            "-0.02332807, -0.01118595, 0.02564082, 0.1195757, 0.3211032, 0.7125192, 1.469005");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154");
          values ("0.004990877, 0.006178373, 0.01067965, 0.02764137, 0.09069736, 0.3274601, 1.212113", \
            "0.00749052, 0.008096571, 0.01138347, 0.02762201, 0.09092443, 0.3273841, 1.212255", \
            "0.01220598, 0.01357623, 0.01775012, 0.02990277, 0.09096321, 0.3272851, 1.21226", \
            "0.0210573, 0.02302493, 0.02909495, 0.04415015, 0.0938687, 0.3274651, 1.212242", \
            "0.03650113, 0.03969006, 0.04975934, 0.07266477, 0.1212726, 0.3280555, 1.21214", \
            "0.06290551, 0.06820168, 0.0844839, 0.1229514, 0.1959941, 0.3682395, 1.212244", \
            "0.114468, 0.1212858, 0.1453739, 0.2072379, 0.3281483, 0.5461779, 1.244541");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154");
          values ("0.004362737, 0.005497139, 0.009842431, 0.02614264, 0.08719031, 0.3160705, 1.17233", \
            "0.006193769, 0.007039789, 0.01043501, 0.02614253, 0.08721202, 0.3160838, 1.172353", \
            "0.01027763, 0.01170233, 0.016249, 0.0287789, 0.08722624, 0.3160985, 1.17229", \
            "0.01783545, 0.02011335, 0.02705502, 0.04370024, 0.09150109, 0.3159504, 1.172396", \
            "0.03099154, 0.03487256, 0.04592775, 0.07149054, 0.1252827, 0.3181563, 1.172399", \
            "0.05573589, 0.06148368, 0.07831643, 0.1189031, 0.2000545, 0.3739657, 1.172392", \
            "0.1045613, 0.1122501, 0.1373144, 0.199407, 0.3265837, 0.570141, 1.230085");
        }
      }
    }
  }
}
