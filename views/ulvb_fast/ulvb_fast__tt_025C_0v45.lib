library (ulvb_fast__tt_025C_0v45) {
  /* ulvbootlabs, characterized by ngspice on the Magic C-only extraction (src/ulvbootlabs/characterize.py)
     and checked against an independent bench (src/ulvbootlabs/libcheck, reports/liberty-check.md).
     Input history: a bootstrapped driver's next edge depends on how long its input held the level before it, so
     each timing and power entry is the larger of two histories, every input level held 1 s and every
     level held 0.001 s, and covers an input that holds each level for any time between the two (1 s is
     the static check's hold). Shorter holds are not covered: a driver's precharge is then cut short. An edge
     after a hold in that range can be faster than its entry (reports/liberty-check.md gives how much at the
     points the bench measures); a min-delay check through a driver should allow for it.
     The input is high from the DC point for 0.001 s, falls (preamble), is low 1 s, rises, high
     1 s, falls, low 0.001 s, rises, high 0.001 s, falls (the four measured edges), each a linear
     ramp of slew / 0.8; each measured edge is read over the 0.001 s window after its start.
     Delays 50 % in to 50 % out; transitions 10-90 %.
     Internal energy (rise_power, fall_power, pJ): VDD x the integral, over the window after the edge starts, of
     the current drawn from VPWR and VPB less that current's mean over the window's last 10 % (leakage left out),
     less C_load x VDD^2 on an output rise. Pin capacitance: the input's charge during its ramp / VDD at the middle
     table point, rise and fall (each the larger of the two histories); capacitance is their mean. Leakage:
     VDD x (I(VPWR) + I(VPB)) at the DC operating point of each input state (the steady state; where DC needs
     ngspice's pseudo-transient, at the end of a 1 s (tt) or 1000 s (ss) hold after an edge into the state).
     max_transition is the largest input-slew index; max_capacitance the largest load whose output transitions
     stay within it. */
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
  lu_table_template (delay_6x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  power_lut_template (energy_6x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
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
    cell_leakage_power : 10.95;
    leakage_power () {
      when : "!A";
      value : 17.53;
    }
    leakage_power () {
      when : "A";
      value : 4.377;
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
      capacitance : 0.006269;
      rise_capacitance : 0.00629;
      fall_capacitance : 0.006249;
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
        cell_rise (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2777, 0.2943, 0.3372, 0.4406, 0.6558",\
            "0.289, 0.3054, 0.348, 0.4507, 0.6643",\
            "0.339, 0.3552, 0.3975, 0.4989, 0.7104",\
            "0.5624, 0.5785, 0.6204, 0.7206, 0.9305",\
            "1.453, 1.473, 1.521, 1.624, 1.835",\
            "4.033, 4.091, 4.236, 4.505, 4.938" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1251, 0.1363, 0.1714, 0.2752, 0.4917",\
            "0.1244, 0.1355, 0.1704, 0.2734, 0.4872",\
            "0.1234, 0.1344, 0.1694, 0.2712, 0.4813",\
            "0.1228, 0.1337, 0.1681, 0.2692, 0.4762",\
            "0.1791, 0.185, 0.2061, 0.2883, 0.4815",\
            "0.6059, 0.6359, 0.6899, 0.7854, 1.039" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.7434, 0.7658, 0.8193, 0.9199, 1.097",\
            "0.7552, 0.7775, 0.8308, 0.9313, 1.108",\
            "0.7989, 0.8212, 0.8742, 0.974, 1.149",\
            "0.9861, 1.008, 1.06, 1.158, 1.328",\
            "1.766, 1.787, 1.839, 1.937, 2.107",\
            "4.317, 4.372, 4.499, 4.717, 5.037" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2062, 0.2205, 0.2565, 0.3357, 0.5736",\
            "0.2061, 0.221, 0.2559, 0.3348, 0.5714",\
            "0.2062, 0.2189, 0.2543, 0.3321, 0.5645",\
            "0.2025, 0.2161, 0.2515, 0.3251, 0.5464",\
            "0.2017, 0.2158, 0.2497, 0.3247, 0.547",\
            "0.5468, 0.5658, 0.6137, 0.7109, 0.9378" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006877, 0.006876, 0.006876, 0.006874, 0.006861",\
            "0.006883, 0.006882, 0.006882, 0.006878, 0.00687",\
            "0.006885, 0.006883, 0.006884, 0.006881, 0.006867",\
            "0.006874, 0.00687, 0.006865, 0.006862, 0.006855",\
            "0.007014, 0.006991, 0.006944, 0.006892, 0.006858",\
            "0.008154, 0.008078, 0.007891, 0.007583, 0.007276" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009739, 0.009761, 0.009809, 0.009856, 0.009873",\
            "0.009738, 0.00976, 0.009808, 0.009855, 0.009872",\
            "0.00973, 0.009752, 0.009801, 0.009849, 0.009865",\
            "0.009706, 0.009727, 0.009772, 0.009822, 0.009843",\
            "0.009623, 0.009638, 0.009672, 0.009723, 0.009762",\
            "0.009552, 0.009555, 0.009567, 0.009599, 0.009639" );
        }
      }
    }
  }
  cell (ulvb_fast__boot_ee) {
    area : 136.0680;
    cell_footprint : "boot_ee";
    cell_leakage_power : 12.74;
    leakage_power () {
      when : "!A";
      value : 14.99;
    }
    leakage_power () {
      when : "A";
      value : 10.49;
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
      capacitance : 0.01225;
      rise_capacitance : 0.01244;
      fall_capacitance : 0.01206;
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
        cell_rise (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.3504, 0.3686, 0.4172, 0.5386, 0.8059",\
            "0.358, 0.3759, 0.4239, 0.5438, 0.8069",\
            "0.406, 0.4237, 0.4711, 0.5895, 0.8487",\
            "0.6297, 0.6473, 0.6941, 0.8117, 1.069",\
            "1.536, 1.554, 1.602, 1.72, 1.978",\
            "4.363, 4.417, 4.55, 4.797, 5.242" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1466, 0.1583, 0.198, 0.3266, 0.6333",\
            "0.1448, 0.1564, 0.1954, 0.3218, 0.6194",\
            "0.1429, 0.1544, 0.1933, 0.3179, 0.6069",\
            "0.1423, 0.1538, 0.1928, 0.3164, 0.6017",\
            "0.171, 0.1791, 0.2103, 0.324, 0.6028",\
            "0.6017, 0.6264, 0.6678, 0.7518, 1.041" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.4327, 0.4458, 0.4845, 0.583, 0.775",\
            "0.4406, 0.4534, 0.4914, 0.5885, 0.7782",\
            "0.4821, 0.4945, 0.5318, 0.6273, 0.8142",\
            "0.672, 0.6842, 0.7211, 0.8155, 1.001",\
            "1.445, 1.458, 1.497, 1.597, 1.79",\
            "3.403, 3.425, 3.496, 3.686, 4.11" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.15, 0.162, 0.1999, 0.2952, 0.4673",\
            "0.1495, 0.1616, 0.1987, 0.2926, 0.4611",\
            "0.1502, 0.1611, 0.198, 0.2901, 0.4544",\
            "0.1499, 0.1612, 0.1972, 0.2882, 0.4508",\
            "0.1931, 0.2021, 0.2325, 0.3175, 0.4758",\
            "0.625, 0.6373, 0.6759, 0.8051, 1.143" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.007069, 0.007071, 0.007082, 0.007094, 0.007091",\
            "0.007081, 0.007084, 0.007099, 0.007112, 0.007103",\
            "0.007084, 0.007087, 0.007107, 0.007129, 0.007116",\
            "0.007062, 0.00706, 0.007068, 0.007105, 0.007122",\
            "0.007098, 0.007083, 0.007054, 0.007035, 0.007055",\
            "0.007908, 0.007851, 0.007711, 0.007469, 0.007248" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01304, 0.01295, 0.01273, 0.01242, 0.01222",\
            "0.01316, 0.01306, 0.01282, 0.01248, 0.01224",\
            "0.01332, 0.01322, 0.01295, 0.01255, 0.01228",\
            "0.01347, 0.01335, 0.01306, 0.01262, 0.01229",\
            "0.01395, 0.01382, 0.01346, 0.01287, 0.01236",\
            "0.01833, 0.01811, 0.01747, 0.01601, 0.01419" );
        }
      }
    }
  }
  cell (ulvb_fast__buf_8) {
    area : 18.7680;
    cell_footprint : "buf";
    cell_leakage_power : 9.504;
    leakage_power () {
      when : "!A";
      value : 14.55;
    }
    leakage_power () {
      when : "A";
      value : 4.455;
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
      capacitance : 0.002948;
      rise_capacitance : 0.002927;
      fall_capacitance : 0.002969;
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
        cell_rise (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2258, 0.2416, 0.2835, 0.417, 0.9384",\
            "0.2409, 0.2567, 0.2987, 0.4322, 0.9536",\
            "0.2965, 0.3124, 0.3543, 0.4878, 1.009",\
            "0.5253, 0.541, 0.5829, 0.7164, 1.238",\
            "1.408, 1.431, 1.483, 1.617, 2.138",\
            "3.838, 3.919, 4.101, 4.393, 4.944" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.09734, 0.1113, 0.1653, 0.4129, 1.471",\
            "0.09741, 0.1113, 0.1653, 0.4129, 1.471",\
            "0.09747, 0.1113, 0.1653, 0.4131, 1.471",\
            "0.09791, 0.1119, 0.1658, 0.413, 1.471",\
            "0.1726, 0.1788, 0.2102, 0.4268, 1.471",\
            "0.676, 0.7039, 0.7401, 0.8175, 1.604" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.3083, 0.3233, 0.3618, 0.4723, 0.8791",\
            "0.3212, 0.3362, 0.3747, 0.4852, 0.892",\
            "0.3686, 0.3835, 0.4221, 0.5325, 0.9394",\
            "0.5631, 0.578, 0.6163, 0.7267, 1.134",\
            "1.275, 1.299, 1.352, 1.471, 1.876",\
            "2.527, 2.605, 2.778, 3.057, 3.541" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1024, 0.1138, 0.1559, 0.3405, 1.133",\
            "0.1026, 0.1141, 0.156, 0.3405, 1.133",\
            "0.1024, 0.1139, 0.156, 0.3407, 1.133",\
            "0.1026, 0.1143, 0.1565, 0.3406, 1.133",\
            "0.1903, 0.1968, 0.2212, 0.3699, 1.137",\
            "0.68, 0.704, 0.7384, 0.8103, 1.375" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002338, 0.002358, 0.002397, 0.002432, 0.002448",\
            "0.002334, 0.002354, 0.002393, 0.002432, 0.002447",\
            "0.002324, 0.002344, 0.002381, 0.00242, 0.00244",\
            "0.0023, 0.002314, 0.002342, 0.002376, 0.002413",\
            "0.002321, 0.002324, 0.002336, 0.002359, 0.002387",\
            "0.002731, 0.002704, 0.002653, 0.002606, 0.00258" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002787, 0.00281, 0.002863, 0.002928, 0.002955",\
            "0.002785, 0.002808, 0.002861, 0.002928, 0.002954",\
            "0.002778, 0.0028, 0.002851, 0.002917, 0.002947",\
            "0.002754, 0.002771, 0.00281, 0.002864, 0.002909",\
            "0.002733, 0.002738, 0.002756, 0.002796, 0.002847",\
            "0.003041, 0.003006, 0.002949, 0.00291, 0.002916" );
        }
      }
    }
  }
  cell (ulvb_fast__clkbuf_16) {
    area : 32.8440;
    cell_footprint : "clkbuf";
    cell_leakage_power : 20.8;
    leakage_power () {
      when : "!A";
      value : 29.1;
    }
    leakage_power () {
      when : "A";
      value : 12.49;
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
      capacitance : 0.007513;
      rise_capacitance : 0.007433;
      fall_capacitance : 0.007592;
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
        cell_rise (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2216, 0.2303, 0.2553, 0.327, 0.5886",\
            "0.2366, 0.2453, 0.2702, 0.342, 0.6036",\
            "0.2919, 0.3006, 0.3255, 0.3973, 0.6589",\
            "0.5205, 0.5291, 0.554, 0.6257, 0.8873",\
            "1.401, 1.414, 1.449, 1.527, 1.787",\
            "3.838, 3.883, 4.005, 4.24, 4.6" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.09428, 0.1014, 0.1273, 0.2434, 0.762",\
            "0.09429, 0.1013, 0.1274, 0.2433, 0.7621",\
            "0.09437, 0.1013, 0.1274, 0.2436, 0.7619",\
            "0.09483, 0.102, 0.1281, 0.2437, 0.7624",\
            "0.1712, 0.174, 0.1864, 0.2722, 0.7656",\
            "0.6579, 0.6753, 0.7072, 0.7471, 1.019" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2157, 0.2219, 0.2405, 0.2972, 0.5017",\
            "0.2286, 0.2348, 0.2534, 0.3101, 0.5147",\
            "0.2761, 0.2823, 0.3008, 0.3575, 0.5621",\
            "0.4707, 0.4768, 0.4954, 0.552, 0.7568",\
            "1.09, 1.103, 1.139, 1.215, 1.424",\
            "1.911, 1.954, 2.067, 2.287, 2.621" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.07102, 0.07681, 0.09865, 0.1911, 0.5853",\
            "0.07115, 0.07701, 0.09868, 0.191, 0.5853",\
            "0.07109, 0.07715, 0.09869, 0.1911, 0.5854",\
            "0.07195, 0.07776, 0.09947, 0.1914, 0.5852",\
            "0.185, 0.1881, 0.1999, 0.2608, 0.6085",\
            "0.6457, 0.6607, 0.6874, 0.7289, 0.9412" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004424, 0.004446, 0.004504, 0.004589, 0.004638",\
            "0.00441, 0.004433, 0.00449, 0.004579, 0.004631",\
            "0.004378, 0.0044, 0.004455, 0.004539, 0.0046",\
            "0.004321, 0.004337, 0.004377, 0.004442, 0.004517",\
            "0.004372, 0.004375, 0.004387, 0.004423, 0.004477",\
            "0.005256, 0.005225, 0.005151, 0.005048, 0.00498" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00576, 0.00579, 0.005871, 0.005997, 0.006069",\
            "0.005755, 0.005786, 0.005866, 0.005995, 0.006069",\
            "0.00574, 0.005769, 0.005843, 0.00596, 0.006045",\
            "0.005663, 0.005684, 0.005737, 0.005834, 0.00594",\
            "0.005646, 0.005651, 0.00567, 0.00573, 0.005829",\
            "0.006382, 0.006342, 0.006256, 0.006157, 0.006136" );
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
      capacitance : 0.02281;
      rise_capacitance : 0.02259;
      fall_capacitance : 0.02304;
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
        cell_rise (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02848, 0.03307, 0.04978, 0.1153, 0.3759",\
            "0.04113, 0.04573, 0.06253, 0.1282, 0.3889",\
            "0.08795, 0.09328, 0.1099, 0.1755, 0.4364",\
            "0.1926, 0.2126, 0.266, 0.3703, 0.631",\
            "0.2665, 0.3283, 0.5016, 0.8671, 1.402",\
            "-0.1772, -0.03623, 0.3905, 1.433, 3.217" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.03508, 0.04397, 0.07729, 0.2106, 0.7437",\
            "0.03507, 0.04396, 0.07729, 0.2106, 0.7437",\
            "0.05326, 0.05935, 0.08607, 0.2111, 0.7437",\
            "0.2068, 0.2152, 0.235, 0.3014, 0.7571",\
            "0.6964, 0.7353, 0.8306, 0.9792, 1.201",\
            "1.95, 2.078, 2.44, 3.158, 3.957" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02436, 0.02792, 0.04088, 0.09169, 0.2938",\
            "0.03896, 0.04257, 0.05573, 0.1068, 0.3091",\
            "0.0945, 0.09803, 0.1111, 0.1625, 0.3651",\
            "0.2798, 0.2928, 0.3266, 0.3917, 0.5945",\
            "0.7651, 0.812, 0.9377, 1.183, 1.514",\
            "2.016, 2.143, 2.512, 3.333, 4.571" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02661, 0.03331, 0.05843, 0.1589, 0.5607",\
            "0.02661, 0.0333, 0.05842, 0.1589, 0.5606",\
            "0.03403, 0.0392, 0.06095, 0.1588, 0.5608",\
            "0.1311, 0.1349, 0.1435, 0.1995, 0.5622",\
            "0.5119, 0.5315, 0.5743, 0.6268, 0.7828",\
            "1.628, 1.714, 1.94, 2.308, 2.584" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004765, 0.004777, 0.004794, 0.004807, 0.004815",\
            "0.004688, 0.004711, 0.004754, 0.004793, 0.004814",\
            "0.004596, 0.004617, 0.00467, 0.004748, 0.0048",\
            "0.004587, 0.004592, 0.004613, 0.00467, 0.004752",\
            "0.004986, 0.00496, 0.004897, 0.004801, 0.004752",\
            "0.007226, 0.007137, 0.006885, 0.006355, 0.005647" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0008646, -0.0008483, -0.0008212, -0.0008007, -0.0007987",\
            "-0.0009965, -0.0009655, -0.0009009, -0.0008344, -0.0008093",\
            "-0.001147, -0.001119, -0.001047, -0.0009275, -0.0008456",\
            "-0.001222, -0.001212, -0.001176, -0.001085, -0.0009524",\
            "-0.0009768, -0.001002, -0.001057, -0.001117, -0.001101",\
            "0.0008371, 0.0007223, 0.0004158, -0.0001516, -0.0007635" );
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
      capacitance : 0.00565;
      rise_capacitance : 0.005611;
      fall_capacitance : 0.005689;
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
        cell_rise (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.03171, 0.04955, 0.115, 0.3757, 1.418",\
            "0.04437, 0.0623, 0.1279, 0.3886, 1.431",\
            "0.09181, 0.1096, 0.1753, 0.4362, 1.478",\
            "0.2072, 0.2655, 0.37, 0.6308, 1.673",\
            "0.3118, 0.5003, 0.8664, 1.402, 2.452",\
            "-0.07395, 0.3876, 1.431, 3.216, 5.522" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.04154, 0.07708, 0.2104, 0.7435, 2.876",\
            "0.04153, 0.07708, 0.2103, 0.7435, 2.876",\
            "0.05781, 0.08602, 0.2109, 0.7435, 2.876",\
            "0.2136, 0.2353, 0.3015, 0.757, 2.876",\
            "0.7257, 0.8305, 0.9795, 1.201, 2.95",\
            "2.044, 2.438, 3.157, 3.957, 4.813" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02686, 0.0407, 0.0915, 0.2936, 1.102",\
            "0.04151, 0.05555, 0.1066, 0.3089, 1.117",\
            "0.09699, 0.111, 0.1623, 0.3649, 1.173",\
            "0.2893, 0.3263, 0.3916, 0.5944, 1.403",\
            "0.7996, 0.9368, 1.183, 1.514, 2.323",\
            "2.11, 2.51, 3.332, 4.57, 6.005" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.03148, 0.05827, 0.1587, 0.5605, 2.168",\
            "0.03147, 0.05827, 0.1587, 0.5604, 2.167",\
            "0.03784, 0.06087, 0.1587, 0.5606, 2.168",\
            "0.1343, 0.1438, 0.1996, 0.562, 2.168",\
            "0.5273, 0.5747, 0.6273, 0.7829, 2.181",\
            "1.692, 1.939, 2.308, 2.585, 3.129" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001196, 0.001201, 0.001204, 0.001206, 0.001211",\
            "0.001179, 0.001191, 0.001201, 0.001206, 0.001211",\
            "0.001156, 0.001171, 0.00119, 0.001202, 0.001211",\
            "0.001152, 0.001157, 0.001171, 0.001191, 0.001206",\
            "0.001246, 0.001228, 0.001204, 0.001191, 0.0012",\
            "0.001794, 0.001726, 0.001593, 0.001416, 0.00128" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.000224, -0.0002165, -0.0002115, -0.0002109, -0.0002168",\
            "-0.0002538, -0.0002361, -0.0002198, -0.0002136, -0.0002176",\
            "-0.0002915, -0.0002721, -0.0002427, -0.0002225, -0.0002209",\
            "-0.0003131, -0.0003038, -0.0002814, -0.0002488, -0.0002324",\
            "-0.0002579, -0.0002734, -0.0002888, -0.0002854, -0.0002657",\
            "0.0001791, 9.553e-05, -4.676e-05, -0.0002003, -0.0002915" );
        }
      }
    }
  }
  cell (ulvb_fast__tie_hi) {
    area : 9.3840;
    cell_footprint : "tie_hi";
    cell_leakage_power : -2.439e-06;
    leakage_power () {
      value : -2.439e-06;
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
    cell_leakage_power : -2.244e-06;
    leakage_power () {
      value : -2.244e-06;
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
