library (ulvb_fast__tt_025C_0v45) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1us";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.45;
  operating_conditions (tt_025C_0v45) {
    process : 1;
    temperature : 25;
    voltage : 0.45;
  }
  default_operating_conditions : tt_025C_0v45;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  voltage_map (VPWR, 0.45);
  voltage_map (VGND, 0);
  voltage_map (VPB, 0.45);
  voltage_map (VNB, 0);
  default_max_transition : 9.6;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  cell (ulvb_fast__tap) {
    area : 4.6920;
    cell_footprint : "tap";
    is_tap_cell : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
  cell (ulvb_fast__boot_conv) {
    area : 107.9160;
    cell_footprint : "boot_conv";
    cell_leakage_power : 11.33;
    leakage_power () {
      when : "!A";
      value : 17.58;
    }
    leakage_power () {
      when : "A";
      value : 5.093;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.007059;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2799, 0.2866, 0.3347, 0.4395, 0.6536",\
            "0.295, 0.2961, 0.3437, 0.4482, 0.6609",\
            "0.3277, 0.3386, 0.3855, 0.489, 0.7023",\
            "0.5379, 0.5553, 0.5993, 0.7023, 0.913",\
            "1.35, 1.432, 1.508, 1.617, 1.83" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1705, 0.1535, 0.1787, 0.2823, 0.5049",\
            "0.2056, 0.1512, 0.1755, 0.2813, 0.5013",\
            "0.2087, 0.1478, 0.1752, 0.2779, 0.4948",\
            "0.1568, 0.1523, 0.1752, 0.2774, 0.4949",\
            "0.2816, 0.2487, 0.2187, 0.3011, 0.4953" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.7088, 0.7445, 0.794, 0.8874, 1.052",\
            "0.7185, 0.7487, 0.8012, 0.8964, 1.059",\
            "0.7594, 0.7889, 0.84, 0.9332, 1.095",\
            "0.9405, 0.9539, 1.003, 1.096, 1.254",\
            "1.689, 1.72, 1.774, 1.869, 2.031" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.3777, 0.2774, 0.2581, 0.3214, 0.543",\
            "0.3729, 0.2734, 0.2514, 0.3236, 0.5306",\
            "0.3738, 0.2703, 0.2529, 0.319, 0.5331",\
            "0.3086, 0.2484, 0.247, 0.3146, 0.5084",\
            "0.3314, 0.2595, 0.2674, 0.3235, 0.5225" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01071, 0.01014, 0.0108, 0.01062, 0.0109",\
            "0.01036, 0.01039, 0.0108, 0.01067, 0.0109",\
            "0.01072, 0.01038, 0.0108, 0.01081, 0.0109",\
            "0.01077, 0.01031, 0.0108, 0.01084, 0.01088",\
            "0.01111, 0.01102, 0.0109, 0.01084, 0.01088" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02737, 0.0274, 0.02744, 0.02748, 0.0275",\
            "0.02736, 0.02788, 0.02739, 0.02748, 0.02749",\
            "0.02735, 0.02779, 0.02748, 0.0275, 0.02751",\
            "0.0287, 0.02735, 0.02738, 0.02745, 0.02744",\
            "0.02377, 0.02731, 0.02731, 0.02732, 0.02741" );
        }
      }
    }
  }
  cell (ulvb_fast__boot_ee) {
    area : 136.0680;
    cell_footprint : "boot_ee";
    cell_leakage_power : 12.58;
    leakage_power () {
      when : "!A";
      value : 14.85;
    }
    leakage_power () {
      when : "A";
      value : 10.31;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.01357;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.3628, 0.3645, 0.4174, 0.5383, 0.8069",\
            "0.3618, 0.3752, 0.4254, 0.5463, 0.8126",\
            "0.3953, 0.4169, 0.4645, 0.5838, 0.8486",\
            "0.6072, 0.629, 0.6768, 0.7945, 1.054",\
            "1.473, 1.527, 1.592, 1.708, 1.976" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2271, 0.1936, 0.2105, 0.334, 0.6501",\
            "0.2097, 0.189, 0.2093, 0.3319, 0.6424",\
            "0.2073, 0.1808, 0.2045, 0.3283, 0.6215",\
            "0.2008, 0.1757, 0.2018, 0.3254, 0.6158",\
            "0.3198, 0.2637, 0.2372, 0.3342, 0.6288" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.439, 0.4495, 0.4834, 0.5807, 0.7729",\
            "0.4338, 0.4504, 0.4878, 0.5841, 0.7729",\
            "0.4721, 0.4848, 0.5217, 0.6162, 0.8025",\
            "0.6515, 0.6562, 0.6882, 0.7817, 0.9754",\
            "1.281, 1.402, 1.457, 1.559, 1.749" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2808, 0.1819, 0.2084, 0.3045, 0.4754",\
            "0.2822, 0.1896, 0.2077, 0.2981, 0.466",\
            "0.2719, 0.19, 0.2069, 0.2946, 0.461",\
            "0.2396, 0.1763, 0.2059, 0.2934, 0.4574",\
            "0.4232, 0.3741, 0.2718, 0.3425, 0.525" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02038, 0.01318, 0.01339, 0.01642, 0.01331",\
            "0.0162, 0.01623, 0.01599, 0.01641, 0.01647",\
            "0.01661, 0.0163, 0.01577, 0.01647, 0.01667",\
            "0.01617, 0.01621, 0.01627, 0.01637, 0.01618",\
            "0.01642, 0.01648, 0.01643, 0.01643, 0.01649" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02776, 0.0278, 0.02785, 0.02728, 0.02708",\
            "0.02931, 0.02795, 0.02767, 0.02733, 0.02709",\
            "0.02642, 0.02808, 0.02792, 0.02741, 0.02712",\
            "0.02989, 0.02811, 0.02781, 0.02737, 0.02724",\
            "0.02859, 0.02955, 0.02861, 0.02792, 0.02743" );
        }
      }
    }
  }
  cell (ulvb_fast__buf_8) {
    area : 18.7680;
    cell_footprint : "buf";
    cell_leakage_power : 9.494;
    leakage_power () {
      when : "!A";
      value : 14.55;
    }
    leakage_power () {
      when : "A";
      value : 4.436;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003352;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2187, 0.2395, 0.2836, 0.4162, 0.945",\
            "0.2317, 0.2524, 0.2956, 0.4289, 0.9559",\
            "0.2801, 0.3, 0.3435, 0.4763, 1.007",\
            "0.4836, 0.5024, 0.5458, 0.6782, 1.2",\
            "0.8291, 1.363, 1.476, 1.613, 2.14" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1647, 0.1387, 0.1782, 0.4356, 1.505",\
            "0.1607, 0.1381, 0.1743, 0.446, 1.573",\
            "0.1579, 0.1362, 0.1753, 0.4371, 1.527",\
            "0.1558, 0.1305, 0.176, 0.4467, 1.532",\
            "0.9296, 0.2742, 0.2283, 0.4422, 1.537" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.3091, 0.3199, 0.3616, 0.471, 0.879",\
            "0.3207, 0.3313, 0.3726, 0.4824, 0.8901",\
            "0.3646, 0.3745, 0.4149, 0.5247, 0.9294",\
            "0.5518, 0.5593, 0.5987, 0.7095, 1.119",\
            "0.8857, 1.262, 1.333, 1.453, 1.86" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1893, 0.1409, 0.1659, 0.3502, 1.151",\
            "0.1904, 0.1407, 0.1646, 0.3502, 1.15",\
            "0.1825, 0.1406, 0.1624, 0.3525, 1.152",\
            "0.1714, 0.1534, 0.1696, 0.3531, 1.145",\
            "1.006, 0.4861, 0.2489, 0.388, 1.168" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006493, 0.007141, 0.006225, 0.006544, 0.006586",\
            "0.006566, 0.006613, 0.006205, 0.006573, 0.006583",\
            "0.006492, 0.007242, 0.006199, 0.006459, 0.006576",\
            "0.0066, 0.005834, 0.006552, 0.006556, 0.006561",\
            "0.00662, 0.006551, 0.006512, 0.006527, 0.006548" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.0185, 0.01775, 0.01827, 0.01785, 0.0178",\
            "0.01786, 0.01761, 0.01769, 0.01791, 0.01783",\
            "0.01772, 0.01821, 0.0177, 0.01783, 0.01775",\
            "0.01768, 0.01776, 0.0177, 0.01779, 0.01785",\
            "0.01794, 0.01772, 0.01769, 0.01771, 0.01778" );
        }
      }
    }
  }
  cell (ulvb_fast__clkbuf_16) {
    area : 32.8440;
    cell_footprint : "clkbuf";
    cell_leakage_power : 20.78;
    leakage_power () {
      when : "!A";
      value : 29.1;
    }
    leakage_power () {
      when : "A";
      value : 12.45;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.008308;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2158, 0.228, 0.2547, 0.3265, 0.5915",\
            "0.2285, 0.2407, 0.2671, 0.3389, 0.6042",\
            "0.2756, 0.2888, 0.3141, 0.3861, 0.6488",\
            "0.4876, 0.4907, 0.5162, 0.588, 0.8516",\
            "1.253, 1.34, 1.443, 1.522, 1.781" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1495, 0.1256, 0.1363, 0.2506, 0.7918",\
            "0.1458, 0.1245, 0.1364, 0.2508, 0.7877",\
            "0.1438, 0.1222, 0.1363, 0.2498, 0.8086",\
            "0.1361, 0.1205, 0.1412, 0.2538, 0.7744",\
            "0.9044, 0.3113, 0.1992, 0.2847, 0.7749" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2139, 0.2193, 0.2397, 0.2958, 0.5014",\
            "0.2228, 0.2307, 0.2503, 0.3072, 0.5122",\
            "0.2656, 0.2746, 0.2941, 0.3503, 0.556",\
            "0.4521, 0.4583, 0.4859, 0.5345, 0.7407",\
            "1.033, 1.032, 1.103, 1.194, 1.407" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1274, 0.09396, 0.1051, 0.1952, 0.595",\
            "0.1298, 0.09604, 0.1063, 0.1951, 0.5956",\
            "0.1211, 0.0962, 0.1029, 0.1968, 0.5957",\
            "0.1062, 0.09642, 0.1078, 0.1991, 0.5985",\
            "0.6149, 0.5057, 0.2536, 0.2809, 0.6331" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01717, 0.01538, 0.01737, 0.01665, 0.01669",\
            "0.01698, 0.01475, 0.01771, 0.01664, 0.01668",\
            "0.01645, 0.01496, 0.01653, 0.01661, 0.01666",\
            "0.01658, 0.01525, 0.01737, 0.01661, 0.01662",\
            "0.01717, 0.01661, 0.0165, 0.01655, 0.01658" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.04007, 0.03991, 0.03785, 0.03566, 0.0351",\
            "0.03566, 0.03574, 0.03581, 0.0354, 0.03552",\
            "0.0354, 0.03548, 0.03673, 0.03563, 0.03566",\
            "0.03548, 0.03587, 0.03549, 0.03551, 0.03562",\
            "0.03533, 0.03559, 0.03535, 0.03535, 0.03546" );
        }
      }
    }
  }
  cell (ulvb_fast__decap) {
    area : 18.7680;
    cell_footprint : "decap";
    is_decap_cell : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_fast__fill_1) {
    area : 2.3460;
    cell_footprint : "fill";
    is_filler : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_fast__fill_2) {
    area : 4.6920;
    cell_footprint : "fill";
    is_filler : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_fast__fill_4) {
    area : 9.3840;
    cell_footprint : "fill";
    is_filler : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_fast__fill_8) {
    area : 18.7680;
    cell_footprint : "fill";
    is_filler : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (ulvb_fast__inv_16) {
    area : 25.8060;
    cell_footprint : "inv";
    cell_leakage_power : 15.2;
    leakage_power () {
      when : "!A";
      value : 1.743;
    }
    leakage_power () {
      when : "A";
      value : 28.67;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0247;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02841, 0.03239, 0.04953, 0.1152, 0.3779",\
            "0.03977, 0.04407, 0.06184, 0.1279, 0.3879",\
            "0.07745, 0.09026, 0.1092, 0.1761, 0.4394",\
            "0.1572, 0.1978, 0.2573, 0.3682, 0.6332",\
            "0.2765, 0.3055, 0.4962, 0.8581, 1.398" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.04436, 0.04484, 0.08283, 0.2202, 0.7856",\
            "0.04413, 0.05199, 0.07786, 0.2178, 0.7528",\
            "0.07018, 0.07567, 0.09229, 0.2197, 0.7727",\
            "0.3321, 0.2594, 0.25, 0.312, 0.7869",\
            "1.358, 0.8965, 0.8801, 1.005, 1.234" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02388, 0.02736, 0.0407, 0.0925, 0.2962",\
            "0.03619, 0.03976, 0.0552, 0.1042, 0.3085",\
            "0.07972, 0.09545, 0.1094, 0.1591, 0.3568",\
            "0.2485, 0.2821, 0.3218, 0.389, 0.5831",\
            "0.8305, 0.8126, 0.9143, 1.164, 1.507" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.03186, 0.0396, 0.06213, 0.164, 0.566",\
            "0.02779, 0.0403, 0.06149, 0.1626, 0.5659",\
            "0.05901, 0.04936, 0.06496, 0.162, 0.5782",\
            "0.2706, 0.2148, 0.1512, 0.2082, 0.5909",\
            "1.082, 0.9318, 0.6442, 0.6891, 0.812" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002826, 0.007453, 0.004611, 0.006767, 0.005949",\
            "0.003541, 0.008639, 0.009134, 0.005468, 0.006138",\
            "-0.002005, 0.008387, 0.005088, 0.005877, 0.0058",\
            "0.00571, 0.005807, 0.005669, 0.005859, 0.005895",\
            "0.006026, 0.0062, 0.006099, 0.005964, 0.005829" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02892, 0.02892, 0.02876, 0.02832, 0.02857",\
            "0.02879, 0.02791, 0.02929, 0.02849, 0.02856",\
            "0.02891, 0.02843, 0.02828, 0.02846, 0.02853",\
            "0.02826, 0.02825, 0.02831, 0.02834, 0.02844",\
            "0.02875, 0.02862, 0.02844, 0.0284, 0.02833" );
        }
      }
    }
  }
  cell (ulvb_fast__inv_4) {
    area : 11.7300;
    cell_footprint : "inv";
    cell_leakage_power : 3.801;
    leakage_power () {
      when : "!A";
      value : 0.4356;
    }
    leakage_power () {
      when : "A";
      value : 7.167;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.006199;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.03151, 0.04987, 0.1155, 0.378, 1.43",\
            "0.04305, 0.0609, 0.1275, 0.3895, 1.441",\
            "0.08284, 0.1045, 0.1714, 0.4364, 1.486",\
            "0.1888, 0.2481, 0.3669, 0.6282, 1.683",\
            "0.192, 0.4854, 0.838, 1.386, 2.459" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.04799, 0.08815, 0.2261, 0.7888, 3.068",\
            "0.04961, 0.0873, 0.2136, 0.793, 3.066",\
            "0.07808, 0.1012, 0.2249, 0.7798, 3.048",\
            "0.4116, 0.2873, 0.3187, 0.7863, 2.962",\
            "1.605, 1.105, 1.043, 1.236, 3.062" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02648, 0.04021, 0.0923, 0.296, 1.108",\
            "0.03881, 0.05282, 0.1045, 0.3083, 1.121",\
            "0.08405, 0.1068, 0.1596, 0.3567, 1.174",\
            "0.2519, 0.3069, 0.3886, 0.5829, 1.368",\
            "0.8359, 0.9431, 1.163, 1.507, 2.312" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.04111, 0.06995, 0.1732, 0.569, 2.2",\
            "0.03913, 0.06812, 0.1706, 0.5688, 2.2",\
            "0.06501, 0.08199, 0.1636, 0.5782, 2.205",\
            "0.2378, 0.2064, 0.2155, 0.5909, 2.207",\
            "1.075, 1.011, 0.6953, 0.8176, 2.211" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001604, 0.001531, 0.001234, 0.001462, 0.001469",\
            "0.001044, 0.001806, 0.001482, 0.00146, 0.001472",\
            "0.001478, 0.001658, 0.001723, 0.001479, 0.001489",\
            "0.001587, 0.001492, 0.001454, 0.001472, 0.001468",\
            "0.00152, 0.001515, 0.001491, 0.001434, 0.001485" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.007143, 0.00729, 0.007209, 0.007156, 0.00713",\
            "0.007096, 0.007068, 0.007114, 0.007139, 0.007129",\
            "0.007062, 0.007117, 0.007115, 0.007127, 0.007126",\
            "0.007068, 0.007066, 0.007079, 0.007104, 0.007117",\
            "0.007176, 0.007128, 0.007084, 0.007075, 0.007089" );
        }
      }
    }
  }
  cell (ulvb_fast__tie_hi) {
    area : 9.3840;
    cell_footprint : "tie_hi";
    cell_leakage_power : 9.758e-08;
    leakage_power () {
      value : 9.758e-08;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  cell (ulvb_fast__tie_lo) {
    area : 9.3840;
    cell_footprint : "tie_lo";
    cell_leakage_power : 9.758e-08;
    leakage_power () {
      value : 9.758e-08;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
