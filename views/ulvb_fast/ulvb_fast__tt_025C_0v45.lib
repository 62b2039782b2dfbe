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
      fall_capacitance : 0.006248;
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
            "0.2777, 0.2943, 0.3371, 0.4406, 0.6558",\
            "0.289, 0.3054, 0.348, 0.4507, 0.6643",\
            "0.339, 0.3552, 0.3975, 0.4989, 0.7104",\
            "0.5623, 0.5785, 0.6204, 0.7206, 0.9305",\
            "1.453, 1.473, 1.521, 1.624, 1.835",\
            "4.033, 4.091, 4.236, 4.505, 4.938" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1251, 0.1364, 0.1714, 0.2751, 0.4918",\
            "0.1244, 0.1355, 0.1705, 0.2733, 0.4875",\
            "0.1234, 0.1344, 0.1693, 0.2709, 0.4813",\
            "0.1227, 0.1337, 0.1681, 0.2692, 0.4761",\
            "0.1786, 0.1848, 0.2059, 0.2879, 0.4814",\
            "0.6048, 0.6328, 0.6885, 0.7837, 1.036" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.7434, 0.766, 0.8194, 0.9202, 1.098",\
            "0.7551, 0.7775, 0.8308, 0.9313, 1.108",\
            "0.7989, 0.8211, 0.8741, 0.9739, 1.149",\
            "0.9864, 1.008, 1.06, 1.158, 1.328",\
            "1.765, 1.787, 1.839, 1.937, 2.106",\
            "4.317, 4.372, 4.499, 4.718, 5.038" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2064, 0.2205, 0.2569, 0.3366, 0.575",\
            "0.2059, 0.2204, 0.2557, 0.3346, 0.5713",\
            "0.2063, 0.2188, 0.2545, 0.332, 0.565",\
            "0.2027, 0.2162, 0.2506, 0.3255, 0.546",\
            "0.2015, 0.2153, 0.2493, 0.3237, 0.5457",\
            "0.5464, 0.5646, 0.6107, 0.7103, 0.9375" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006877, 0.006875, 0.006875, 0.006873, 0.006863",\
            "0.006883, 0.006882, 0.006882, 0.006879, 0.006867",\
            "0.006885, 0.006883, 0.006884, 0.006881, 0.006867",\
            "0.006875, 0.00687, 0.006866, 0.006863, 0.006852",\
            "0.007014, 0.006991, 0.006945, 0.006894, 0.006859",\
            "0.008155, 0.008078, 0.007891, 0.00758, 0.007274" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009739, 0.009761, 0.009809, 0.009856, 0.009873",\
            "0.009737, 0.009759, 0.009807, 0.009854, 0.009871",\
            "0.009729, 0.009751, 0.0098, 0.009849, 0.009865",\
            "0.009705, 0.009726, 0.009771, 0.009822, 0.009843",\
            "0.009621, 0.009635, 0.00967, 0.009721, 0.009762",\
            "0.00955, 0.009553, 0.009566, 0.009597, 0.009638" );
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
            "0.6298, 0.6473, 0.6942, 0.8117, 1.069",\
            "1.536, 1.554, 1.602, 1.72, 1.978",\
            "4.363, 4.417, 4.55, 4.797, 5.243" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1466, 0.1584, 0.1981, 0.3266, 0.6334",\
            "0.1447, 0.1563, 0.1954, 0.3218, 0.6194",\
            "0.1429, 0.1543, 0.1931, 0.3179, 0.607",\
            "0.1422, 0.1538, 0.1928, 0.3164, 0.6021",\
            "0.1705, 0.1787, 0.21, 0.3236, 0.6027",\
            "0.6012, 0.6234, 0.6664, 0.7515, 1.04" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.4327, 0.4458, 0.4845, 0.583, 0.775",\
            "0.4406, 0.4534, 0.4915, 0.5885, 0.7782",\
            "0.4821, 0.4946, 0.5319, 0.6273, 0.8142",\
            "0.672, 0.6842, 0.7211, 0.8155, 1.001",\
            "1.445, 1.458, 1.497, 1.597, 1.79",\
            "3.403, 3.426, 3.496, 3.686, 4.11" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1501, 0.162, 0.2, 0.2952, 0.4672",\
            "0.1497, 0.1616, 0.1988, 0.2926, 0.461",\
            "0.1498, 0.1611, 0.1978, 0.2899, 0.4544",\
            "0.1498, 0.1612, 0.1972, 0.2882, 0.4514",\
            "0.1928, 0.2017, 0.2323, 0.3173, 0.4757",\
            "0.6243, 0.6364, 0.6735, 0.8042, 1.142" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.007068, 0.00707, 0.007082, 0.007095, 0.007091",\
            "0.007081, 0.007083, 0.007099, 0.007112, 0.007105",\
            "0.007084, 0.007087, 0.007107, 0.007128, 0.007117",\
            "0.007062, 0.00706, 0.007069, 0.007106, 0.007117",\
            "0.007099, 0.007085, 0.007055, 0.007036, 0.007056",\
            "0.00791, 0.007852, 0.007711, 0.00747, 0.007251" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01304, 0.01295, 0.01273, 0.01242, 0.01222",\
            "0.01316, 0.01306, 0.01282, 0.01247, 0.01224",\
            "0.01332, 0.01322, 0.01295, 0.01255, 0.01227",\
            "0.01347, 0.01335, 0.01306, 0.01262, 0.01229",\
            "0.01395, 0.01382, 0.01346, 0.01287, 0.01236",\
            "0.01833, 0.01812, 0.01747, 0.01601, 0.01419" );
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
      fall_capacitance : 0.002968;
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
            "0.5253, 0.5411, 0.5829, 0.7164, 1.238",\
            "1.408, 1.431, 1.483, 1.617, 2.138",\
            "3.838, 3.92, 4.101, 4.393, 4.944" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.09734, 0.1113, 0.1653, 0.413, 1.471",\
            "0.09753, 0.1112, 0.1653, 0.4129, 1.471",\
            "0.09747, 0.1113, 0.1653, 0.4132, 1.472",\
            "0.09789, 0.1119, 0.1658, 0.413, 1.472",\
            "0.1724, 0.1785, 0.2098, 0.4264, 1.471",\
            "0.6747, 0.7018, 0.7395, 0.8164, 1.603" );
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
            "0.1024, 0.1138, 0.1558, 0.3405, 1.133",\
            "0.1025, 0.1141, 0.156, 0.3405, 1.133",\
            "0.1024, 0.1139, 0.1562, 0.3407, 1.133",\
            "0.1026, 0.1143, 0.1564, 0.3406, 1.133",\
            "0.1899, 0.1962, 0.2206, 0.3698, 1.137",\
            "0.6789, 0.7021, 0.737, 0.8094, 1.374" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002338, 0.002358, 0.002397, 0.002432, 0.002447",\
            "0.002334, 0.002354, 0.002393, 0.002432, 0.002447",\
            "0.002324, 0.002344, 0.002381, 0.00242, 0.00244",\
            "0.0023, 0.002314, 0.002342, 0.002376, 0.002413",\
            "0.002321, 0.002324, 0.002335, 0.002359, 0.002387",\
            "0.002731, 0.002704, 0.002654, 0.002604, 0.00258" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002787, 0.00281, 0.002863, 0.002929, 0.002955",\
            "0.002785, 0.002808, 0.002861, 0.002928, 0.002954",\
            "0.002778, 0.0028, 0.002851, 0.002916, 0.002947",\
            "0.002753, 0.002771, 0.00281, 0.002864, 0.002909",\
            "0.002733, 0.002737, 0.002755, 0.002796, 0.002847",\
            "0.003041, 0.003006, 0.002949, 0.002909, 0.002916" );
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
      capacitance : 0.007512;
      rise_capacitance : 0.007433;
      fall_capacitance : 0.007591;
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
            "0.2919, 0.3006, 0.3255, 0.3973, 0.659",\
            "0.5205, 0.5291, 0.554, 0.6257, 0.8873",\
            "1.401, 1.414, 1.449, 1.527, 1.787",\
            "3.838, 3.883, 4.005, 4.241, 4.6" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.09429, 0.1014, 0.1273, 0.2433, 0.762",\
            "0.09426, 0.1014, 0.1274, 0.2433, 0.7621",\
            "0.09437, 0.1013, 0.1274, 0.2436, 0.7619",\
            "0.09479, 0.1019, 0.128, 0.2437, 0.7624",\
            "0.1709, 0.174, 0.186, 0.2721, 0.7655",\
            "0.6566, 0.6735, 0.7065, 0.7464, 1.019" );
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
            "1.911, 1.954, 2.068, 2.287, 2.621" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.07102, 0.07679, 0.09864, 0.1911, 0.5853",\
            "0.07108, 0.07677, 0.09869, 0.191, 0.5852",\
            "0.0711, 0.07721, 0.09869, 0.1911, 0.5854",\
            "0.07191, 0.07773, 0.09941, 0.1914, 0.5852",\
            "0.1844, 0.1878, 0.1994, 0.2602, 0.6082",\
            "0.6444, 0.6586, 0.6866, 0.7283, 0.9392" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004424, 0.004446, 0.004504, 0.004589, 0.004637",\
            "0.00441, 0.004433, 0.00449, 0.004579, 0.004631",\
            "0.004378, 0.0044, 0.004455, 0.004539, 0.0046",\
            "0.004321, 0.004338, 0.004378, 0.004442, 0.004517",\
            "0.004371, 0.004375, 0.004387, 0.004423, 0.004477",\
            "0.005256, 0.005224, 0.005152, 0.005046, 0.004975" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005761, 0.005791, 0.005871, 0.005998, 0.00607",\
            "0.005756, 0.005785, 0.005866, 0.005995, 0.006069",\
            "0.00574, 0.005769, 0.005842, 0.00596, 0.006045",\
            "0.005663, 0.005683, 0.005737, 0.005834, 0.00594",\
            "0.005646, 0.00565, 0.00567, 0.00573, 0.005828",\
            "0.006382, 0.006342, 0.006256, 0.006158, 0.006136" );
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
            "-0.1772, -0.0362, 0.3905, 1.433, 3.217" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.03508, 0.04397, 0.07728, 0.2106, 0.7437",\
            "0.03507, 0.04396, 0.07729, 0.2106, 0.7436",\
            "0.05326, 0.05935, 0.08607, 0.2111, 0.7437",\
            "0.2068, 0.2151, 0.235, 0.3013, 0.7571",\
            "0.6963, 0.7351, 0.8305, 0.9791, 1.201",\
            "1.949, 2.078, 2.44, 3.158, 3.957" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02436, 0.02792, 0.04088, 0.09169, 0.2938",\
            "0.03896, 0.04257, 0.05573, 0.1068, 0.3091",\
            "0.0945, 0.09803, 0.1111, 0.1625, 0.3651",\
            "0.2798, 0.2928, 0.3266, 0.3917, 0.5946",\
            "0.7652, 0.812, 0.9377, 1.183, 1.515",\
            "2.016, 2.143, 2.512, 3.333, 4.571" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02661, 0.03331, 0.05842, 0.1589, 0.5606",\
            "0.02661, 0.0333, 0.05842, 0.1589, 0.5606",\
            "0.03402, 0.03919, 0.06094, 0.1588, 0.5608",\
            "0.131, 0.1348, 0.1435, 0.1995, 0.5622",\
            "0.5118, 0.5314, 0.5742, 0.6267, 0.7827",\
            "1.627, 1.714, 1.94, 2.308, 2.584" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004767, 0.004779, 0.004796, 0.004809, 0.004817",\
            "0.004688, 0.004711, 0.004754, 0.004793, 0.004814",\
            "0.004595, 0.004617, 0.00467, 0.004747, 0.004799",\
            "0.004586, 0.004592, 0.004613, 0.00467, 0.004751",\
            "0.004985, 0.00496, 0.004896, 0.004801, 0.004751",\
            "0.007227, 0.007137, 0.006886, 0.006354, 0.005646" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0008645, -0.0008481, -0.000821, -0.0008006, -0.0007985",\
            "-0.0009965, -0.0009655, -0.0009008, -0.0008344, -0.0008093",\
            "-0.001147, -0.001119, -0.001047, -0.0009271, -0.0008451",\
            "-0.001222, -0.001212, -0.001176, -0.001085, -0.0009521",\
            "-0.0009763, -0.001001, -0.001057, -0.001117, -0.001101",\
            "0.0008374, 0.0007226, 0.000416, -0.0001514, -0.0007633" );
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
      fall_capacitance : 0.005688;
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
            "0.3118, 0.5002, 0.8664, 1.402, 2.452",\
            "-0.07395, 0.3875, 1.431, 3.216, 5.522" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.04154, 0.07708, 0.2104, 0.7435, 2.876",\
            "0.04153, 0.07708, 0.2103, 0.7434, 2.876",\
            "0.0578, 0.08602, 0.2109, 0.7435, 2.876",\
            "0.2135, 0.2353, 0.3015, 0.757, 2.876",\
            "0.7257, 0.8306, 0.9796, 1.201, 2.95",\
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
            "2.11, 2.51, 3.332, 4.57, 6.006" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.03149, 0.05827, 0.1587, 0.5605, 2.168",\
            "0.03147, 0.05827, 0.1587, 0.5604, 2.167",\
            "0.03784, 0.06086, 0.1587, 0.5606, 2.167",\
            "0.1343, 0.1437, 0.1996, 0.562, 2.168",\
            "0.5271, 0.5746, 0.6272, 0.7828, 2.181",\
            "1.692, 1.94, 2.308, 2.585, 3.129" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001197, 0.001202, 0.001205, 0.001207, 0.001211",\
            "0.001179, 0.001191, 0.001201, 0.001206, 0.001211",\
            "0.001156, 0.001171, 0.00119, 0.001202, 0.00121",\
            "0.001151, 0.001157, 0.001171, 0.001191, 0.001208",\
            "0.001246, 0.001228, 0.001204, 0.001191, 0.0012",\
            "0.001794, 0.001726, 0.001593, 0.001415, 0.001279" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.000224, -0.0002165, -0.0002115, -0.0002109, -0.0002167",\
            "-0.0002538, -0.0002361, -0.0002198, -0.0002136, -0.0002176",\
            "-0.0002914, -0.000272, -0.0002426, -0.0002224, -0.0002208",\
            "-0.000313, -0.0003037, -0.0002813, -0.0002487, -0.0002324",\
            "-0.0002578, -0.0002732, -0.0002887, -0.0002853, -0.0002656",\
            "0.0001792, 9.549e-05, -4.671e-05, -0.0002002, -0.0002915" );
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
