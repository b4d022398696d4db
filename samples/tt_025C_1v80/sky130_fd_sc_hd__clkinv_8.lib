/* ttw provenance 1fd6af9d7a935e7c: ttw 0.1.0 47a6ddb, ngspice-45 : Circuit level simulation pr, kit sky130A; manifest.json of the result folder lists every model file and option */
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
  lu_table_template ("ttw_delay_13x13") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  lu_table_template ("ttw_delay_13x12") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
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
        cell_rise ("ttw_delay_13x12") {
          index_1 ("0.01, 0.015182424, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5");
          index_2 ("0.0005, 0.00187299, 0.0036250867, 0.00701619, 0.013579507, 0.0262825, 0.050868576, 0.0984538, 0.19055275, 0.368806, 0.71380687, 1.38154");
          values ("0.01105943, 0.01213259, 0.01344119, 0.0158753, 0.02032139, 0.02849967, 0.04384832, 0.07320802, 0.1297747, 0.2391514, 0.4507551, 0.8602324", \
            "0.01352663, 0.01452013, 0.01577622, 0.01813925, 0.02254942, 0.0307531, 0.04616066, 0.0755709, 0.1321683, 0.2415522, 0.4532007, 0.8626571", \
            "0.01654133, 0.01792651, 0.01943054, 0.02170707, 0.02603879, 0.03422407, 0.04967302, 0.07913821, 0.1357884, 0.2451996, 0.4568686, 0.8663104", \
            "0.02007904, 0.02180177, 0.0237205, 0.0268453, 0.03150896, 0.03961562, 0.05505999, 0.08457582, 0.1412862, 0.2507537, 0.4623655, 0.8719048", \
            "0.02453863, 0.0267373, 0.02916613, 0.03310878, 0.0391705, 0.04799825, 0.0633895, 0.09291805, 0.1496864, 0.2591984, 0.4709012, 0.8803764", \
            "0.03007333, 0.03288606, 0.03600465, 0.0410382, 0.04871704, 0.05992505, 0.07611852, 0.1056099, 0.1623783, 0.2719221, 0.4836683, 0.8931954", \
            "0.03698206, 0.04059532, 0.044595, 0.0510404, 0.06086682, 0.07509754, 0.09512807, 0.1250676, 0.1818185, 0.291391, 0.5031852, 0.9126983", \
            "0.0456497, 0.0502324, 0.05528821, 0.06357428, 0.07617682, 0.09437753, 0.1197625, 0.1547893, 0.2114317, 0.3209712, 0.5327921, 0.9423504", \
            "0.05672102, 0.06240222, 0.06878553, 0.0793092, 0.09541235, 0.1187428, 0.1511444, 0.1953316, 0.2566134, 0.3660404, 0.5777573, 0.9873983", \
            "0.07113447, 0.07820785, 0.08616956, 0.09928059, 0.1196471, 0.1494112, 0.1909087, 0.2471881, 0.3231321, 0.4347005, 0.6462865, 1.055842", \
            "0.09058641, 0.09910414, 0.1088072, 0.1249918, 0.1504633, 0.1880823, 0.241071, 0.3130153, 0.4093222, 0.5391425, 0.7505005, 1.159842", \
            "0.1169693, 0.1273333, 0.1391625, 0.158881, 0.1901974, 0.2371973, 0.3042902, 0.3962396, 0.5191829, 0.682885, 0.9090923, 1.318005", \
            "0.1538279, 0.1662332, 0.1801929, 0.2040389, 0.2423821, 0.3003647, 0.3843917, 0.5012338, 0.6583567, 0.8667196, 1.144627, 1.558656");
        }
        cell_fall ("ttw_delay_13x13") {
          index_1 ("0.01, 0.015182424, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5");
          index_2 ("0.0005, 0.00096772672, 0.00187299, 0.0036250867, 0.00701619, 0.013579507, 0.0262825, 0.050868576, 0.0984538, 0.19055275, 0.368806, 0.71380687, 1.38154");
          values ("0.01161745, 0.01201852, 0.01278445, 0.01422381, 0.01689019, 0.02172914, 0.0304867, 0.04670149, 0.07749034, 0.136706, 0.2511091, 0.4724133, 0.9006783", \
            "0.01327243, 0.01365442, 0.01438967, 0.01578586, 0.01841372, 0.02326042, 0.03210198, 0.04843311, 0.07931706, 0.1385938, 0.2530282, 0.4743532, 0.9026226", \
            "0.01530986, 0.01581305, 0.01672387, 0.01836497, 0.02101302, 0.02580581, 0.03468085, 0.05112367, 0.08212201, 0.1414791, 0.2559617, 0.4773092, 0.9055987", \
            "0.01752663, 0.01815151, 0.01926544, 0.0212846, 0.02465097, 0.02995965, 0.03878236, 0.05528863, 0.08640455, 0.1458613, 0.2604085, 0.4817973, 0.9101011", \
            "0.01993372, 0.02069802, 0.02211273, 0.02458485, 0.02874595, 0.03535927, 0.04529988, 0.06177248, 0.09297247, 0.1525357, 0.2671687, 0.4886041, 0.916945", \
            "0.02238213, 0.02331965, 0.0251032, 0.02819331, 0.03335576, 0.04154998, 0.05391592, 0.07189383, 0.1030784, 0.1627268, 0.277449, 0.4989488, 0.9273239", \
            "0.02454419, 0.02577821, 0.02792542, 0.03182943, 0.03829805, 0.04850496, 0.06387839, 0.08617437, 0.1186955, 0.1783443, 0.2931361, 0.5147076, 0.9431343", \
            "0.02590016, 0.02743501, 0.0302003, 0.03507207, 0.04316849, 0.05593054, 0.07510925, 0.1028602, 0.1421257, 0.2022519, 0.3170248, 0.5386449, 0.9671104", \
            "0.02574958, 0.0276112, 0.03114071, 0.03711507, 0.04730903, 0.0632802, 0.08725083, 0.1218837, 0.1707482, 0.238972, 0.3535092, 0.5750796, 1.003562", \
            "0.02292409, 0.02521978, 0.02955413, 0.03701846, 0.04973943, 0.06964235, 0.09959873, 0.1428852, 0.2038374, 0.2886298, 0.4093924, 0.6306628, 1.059057", \
            "0.01574322, 0.01856165, 0.02385895, 0.03312017, 0.04879024, 0.0734971, 0.110763, 0.1648131, 0.240973, 0.3466456, 0.4926512, 0.7155197, 1.143535", \
            "0.001577938, 0.005074121, 0.01165168, 0.02283134, 0.04196006, 0.0724856, 0.118597, 0.1858393, 0.2809255, 0.412856, 0.5945485, 0.8453537, 1.272333", \
            "-0.02335679, -0.01912121, -0.01116165, 0.002376713, 0.02562248, 0.06292386, 0.1195858, 0.2027495, 0.3211021, 0.4858724, 0.7125196, 1.023694, 1.469003");
        }
        rise_transition ("ttw_delay_13x12") {
          index_1 ("0.01, 0.015182424, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5");
          index_2 ("0.0005, 0.00187299, 0.0036250867, 0.00701619, 0.013579507, 0.0262825, 0.050868576, 0.0984538, 0.19055275, 0.368806, 0.71380687, 1.38154");
          values ("0.004980615, 0.00617222, 0.007714624, 0.01068076, 0.01643773, 0.02760384, 0.04906134, 0.09082359, 0.1713773, 0.3273752, 0.6286214, 1.212256", \
            "0.005553875, 0.006448488, 0.007737708, 0.01068289, 0.01644793, 0.02761087, 0.04909678, 0.09082927, 0.17144, 0.3274619, 0.6285563, 1.212254", \
            "0.007497405, 0.008111811, 0.009096519, 0.01138816, 0.01648305, 0.02761245, 0.04912228, 0.09082345, 0.1714782, 0.3275117, 0.6286413, 1.212242", \
            "0.009689529, 0.01088058, 0.01195246, 0.01364531, 0.01793294, 0.02782106, 0.04908698, 0.09080116, 0.1712681, 0.3272069, 0.6287039, 1.212247", \
            "0.01220466, 0.01357603, 0.01509236, 0.01772372, 0.02150263, 0.02992768, 0.04941485, 0.09077091, 0.1714816, 0.3274783, 0.6287863, 1.212132", \
            "0.01589684, 0.01753525, 0.01933666, 0.02244345, 0.02745043, 0.03496616, 0.0519727, 0.09088492, 0.1714122, 0.3274339, 0.6285687, 1.212256", \
            "0.02108201, 0.02299957, 0.0252958, 0.02904079, 0.03500521, 0.04410764, 0.05884469, 0.0937085, 0.1714923, 0.3275248, 0.6286753, 1.212228", \
            "0.02774505, 0.03024618, 0.03326652, 0.03802335, 0.04532313, 0.05622195, 0.07260419, 0.1024334, 0.1735361, 0.3274978, 0.628618, 1.212247", \
            "0.03628839, 0.03971961, 0.0435027, 0.04970886, 0.05913011, 0.07264741, 0.0922019, 0.1212704, 0.1835136, 0.327877, 0.6286881, 1.212252", \
            "0.04763321, 0.05180047, 0.05687636, 0.0648538, 0.07703298, 0.09445146, 0.1186705, 0.1531946, 0.2083159, 0.3379473, 0.628797, 1.212201", \
            "0.06322082, 0.06821527, 0.07423452, 0.08440959, 0.1002298, 0.1228753, 0.1537403, 0.1960087, 0.2566404, 0.3684483, 0.6353236, 1.212134", \
            "0.08390644, 0.09033472, 0.09778865, 0.1102971, 0.1303213, 0.1596758, 0.1995811, 0.2532045, 0.3264278, 0.4337713, 0.6693338, 1.2133", \
            "0.1142252, 0.1214911, 0.1300664, 0.1453052, 0.1696453, 0.2069667, 0.2588205, 0.3280692, 0.4197579, 0.5461504, 0.7531657, 1.244486");
        }
        fall_transition ("ttw_delay_13x12") {
          index_1 ("0.01, 0.015182424, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.18594558, 0.282311, 0.42861627, 0.650743, 0.98798507, 1.5");
          index_2 ("0.0005, 0.00187299, 0.0036250867, 0.00701619, 0.013579507, 0.0262825, 0.050868576, 0.0984538, 0.19055275, 0.368806, 0.71380687, 1.38154");
          values ("0.004335899, 0.005499013, 0.006979852, 0.009830772, 0.01537691, 0.02612153, 0.04693328, 0.08717734, 0.1650736, 0.3158461, 0.6076265, 1.172361", \
            "0.004685932, 0.005664931, 0.006999302, 0.009836569, 0.01538008, 0.02613042, 0.04692836, 0.08716483, 0.1650841, 0.3158358, 0.607634, 1.172365", \
            "0.006185951, 0.007040579, 0.008116707, 0.01044141, 0.01546572, 0.02614089, 0.04693467, 0.0871834, 0.1650541, 0.3158491, 0.6076244, 1.172358", \
            "0.007872572, 0.009088114, 0.01046473, 0.01267294, 0.01689353, 0.02643791, 0.0469268, 0.08716572, 0.1650842, 0.3158374, 0.6076336, 1.172365", \
            "0.01023885, 0.01171965, 0.0134079, 0.0162338, 0.02068519, 0.02875522, 0.04736509, 0.08717785, 0.1650696, 0.3158481, 0.6076097, 1.172345", \
            "0.01347059, 0.01533055, 0.01741206, 0.02084792, 0.0263061, 0.03454252, 0.05061062, 0.08748546, 0.1650763, 0.3158453, 0.6076282, 1.172362", \
            "0.01774968, 0.02013686, 0.02273938, 0.02707227, 0.03367956, 0.04370639, 0.05886757, 0.09143065, 0.165085, 0.3158272, 0.6075762, 1.172306", \
            "0.02350336, 0.02644587, 0.02975328, 0.03519475, 0.04354327, 0.05571315, 0.0737291, 0.1024891, 0.1689246, 0.3158276, 0.607623, 1.172335", \
            "0.03105927, 0.03479982, 0.03906943, 0.04589989, 0.05623484, 0.07147591, 0.09342785, 0.1252108, 0.1827705, 0.317967, 0.6075878, 1.172277", \
            "0.04140736, 0.04602888, 0.05135899, 0.05990789, 0.07306686, 0.09203936, 0.1191329, 0.1576605, 0.2139378, 0.3335222, 0.6077749, 1.172331", \
            "0.05565186, 0.06128425, 0.06792529, 0.07842735, 0.09498542, 0.1187413, 0.1526462, 0.2000247, 0.2671055, 0.3736077, 0.62151, 1.172279", \
            "0.07596254, 0.08245518, 0.09048722, 0.1034333, 0.1237634, 0.1535683, 0.196096, 0.2550739, 0.3371281, 0.4540099, 0.6696504, 1.178679", \
            "0.1046584, 0.1122878, 0.1218717, 0.1372925, 0.1621366, 0.1995048, 0.2525287, 0.3265209, 0.4281627, 0.5699278, 0.7774099, 1.229987");
        }
      }
    }
  }
}
