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
            "0.2778, 0.2943, 0.3372, 0.4406, 0.6558",\
            "0.289, 0.3054, 0.348, 0.4507, 0.6643",\
            "0.339, 0.3552, 0.3975, 0.4989, 0.7104",\
            "0.5621, 0.5785, 0.6204, 0.7206, 0.9303",\
            "1.453, 1.473, 1.521, 1.624, 1.836",\
            "4.033, 4.091, 4.236, 4.505, 4.938" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1251, 0.1363, 0.1714, 0.2752, 0.4917",\
            "0.1244, 0.1354, 0.1705, 0.2733, 0.4875",\
            "0.1236, 0.1345, 0.1693, 0.2711, 0.4814",\
            "0.1244, 0.1343, 0.17, 0.27, 0.477",\
            "0.1791, 0.1855, 0.2067, 0.2908, 0.4845",\
            "0.6059, 0.6359, 0.6899, 0.7854, 1.039" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.7434, 0.7659, 0.8193, 0.9201, 1.097",\
            "0.755, 0.7775, 0.8307, 0.9312, 1.108",\
            "0.7989, 0.8212, 0.8742, 0.9737, 1.148",\
            "0.9865, 1.009, 1.061, 1.159, 1.33",\
            "1.766, 1.787, 1.84, 1.938, 2.108",\
            "4.317, 4.372, 4.499, 4.717, 5.037" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2063, 0.2205, 0.2568, 0.3364, 0.5746",\
            "0.2059, 0.2201, 0.2555, 0.3346, 0.5713",\
            "0.2054, 0.219, 0.2545, 0.3315, 0.5638",\
            "0.2041, 0.2195, 0.2534, 0.3274, 0.5507",\
            "0.2065, 0.2279, 0.2554, 0.3339, 0.5522",\
            "0.5468, 0.5658, 0.6137, 0.7109, 0.9378" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006877, 0.006876, 0.006876, 0.006873, 0.006863",\
            "0.006883, 0.006882, 0.006883, 0.00688, 0.006867",\
            "0.006885, 0.006883, 0.006883, 0.006881, 0.00687",\
            "0.006874, 0.006868, 0.006863, 0.006861, 0.006848",\
            "0.007015, 0.006991, 0.006943, 0.006892, 0.006865",\
            "0.008153, 0.008077, 0.007891, 0.007582, 0.007275" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009739, 0.009761, 0.009809, 0.009855, 0.009873",\
            "0.009737, 0.009759, 0.009807, 0.009854, 0.009871",\
            "0.00973, 0.009752, 0.009801, 0.00985, 0.009866",\
            "0.009704, 0.009725, 0.009771, 0.00982, 0.009841",\
            "0.00963, 0.009644, 0.009678, 0.009727, 0.009764",\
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
            "0.358, 0.3759, 0.4239, 0.5438, 0.8068",\
            "0.406, 0.4236, 0.4711, 0.5895, 0.8487",\
            "0.6297, 0.6472, 0.6942, 0.8117, 1.069",\
            "1.536, 1.554, 1.602, 1.72, 1.978",\
            "4.363, 4.417, 4.55, 4.797, 5.242" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1467, 0.1583, 0.198, 0.3266, 0.6333",\
            "0.1447, 0.1563, 0.1954, 0.3219, 0.6193",\
            "0.1431, 0.1544, 0.1935, 0.3179, 0.607",\
            "0.143, 0.1549, 0.1936, 0.3173, 0.6018",\
            "0.1802, 0.1835, 0.212, 0.3263, 0.6099",\
            "0.6017, 0.6264, 0.6678, 0.7518, 1.041" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.4327, 0.4458, 0.4845, 0.583, 0.775",\
            "0.4406, 0.4534, 0.4915, 0.5885, 0.7782",\
            "0.4821, 0.4946, 0.5319, 0.6273, 0.8142",\
            "0.6721, 0.6844, 0.7212, 0.8155, 1.001",\
            "1.445, 1.458, 1.497, 1.597, 1.789",\
            "3.403, 3.426, 3.496, 3.686, 4.11" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1501, 0.162, 0.2, 0.2953, 0.4674",\
            "0.1499, 0.1615, 0.1988, 0.2929, 0.4609",\
            "0.1501, 0.1612, 0.1982, 0.29, 0.4544",\
            "0.1515, 0.1638, 0.1996, 0.2894, 0.4519",\
            "0.1931, 0.2021, 0.235, 0.3182, 0.4769",\
            "0.625, 0.6373, 0.6759, 0.8051, 1.143" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.007068, 0.00707, 0.007082, 0.007093, 0.007092",\
            "0.007082, 0.007084, 0.007099, 0.007112, 0.007103",\
            "0.007084, 0.007087, 0.007106, 0.007129, 0.007116",\
            "0.007061, 0.00706, 0.007068, 0.0071, 0.007104",\
            "0.007095, 0.00708, 0.007055, 0.007035, 0.007069",\
            "0.007909, 0.007851, 0.007711, 0.00747, 0.007249" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01304, 0.01295, 0.01273, 0.01242, 0.01222",\
            "0.01316, 0.01306, 0.01282, 0.01248, 0.01224",\
            "0.01332, 0.01322, 0.01295, 0.01255, 0.01228",\
            "0.01346, 0.01335, 0.01306, 0.01262, 0.01229",\
            "0.01396, 0.01382, 0.01347, 0.01287, 0.01236",\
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
            "0.5252, 0.5411, 0.583, 0.7165, 1.238",\
            "1.408, 1.431, 1.483, 1.617, 2.138",\
            "3.838, 3.919, 4.101, 4.393, 4.944" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.09735, 0.1114, 0.1652, 0.4129, 1.471",\
            "0.0974, 0.1113, 0.1653, 0.4129, 1.471",\
            "0.09748, 0.1114, 0.1653, 0.4132, 1.472",\
            "0.1, 0.113, 0.1672, 0.4134, 1.472",\
            "0.1726, 0.1788, 0.2108, 0.4277, 1.473",\
            "0.676, 0.7039, 0.7401, 0.8175, 1.604" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.3083, 0.3233, 0.3618, 0.4723, 0.8791",\
            "0.3212, 0.3362, 0.3747, 0.4852, 0.892",\
            "0.3686, 0.3836, 0.4221, 0.5325, 0.9394",\
            "0.5629, 0.578, 0.6164, 0.7268, 1.134",\
            "1.275, 1.299, 1.352, 1.471, 1.876",\
            "2.527, 2.605, 2.778, 3.057, 3.541" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.1025, 0.1138, 0.1559, 0.3405, 1.133",\
            "0.1024, 0.1141, 0.1559, 0.3405, 1.133",\
            "0.1025, 0.114, 0.1564, 0.3408, 1.133",\
            "0.1036, 0.1153, 0.1576, 0.3415, 1.133",\
            "0.1903, 0.1968, 0.2212, 0.3704, 1.138",\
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
            "0.002334, 0.002354, 0.002394, 0.002432, 0.002447",\
            "0.002324, 0.002343, 0.00238, 0.00242, 0.002439",\
            "0.002302, 0.002315, 0.002343, 0.002378, 0.002411",\
            "0.002321, 0.002324, 0.002334, 0.002366, 0.002409",\
            "0.002731, 0.002704, 0.002653, 0.002606, 0.002579" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002787, 0.00281, 0.002863, 0.002929, 0.002955",\
            "0.002785, 0.002808, 0.002861, 0.002928, 0.002954",\
            "0.002777, 0.0028, 0.002851, 0.002917, 0.002947",\
            "0.002754, 0.002771, 0.00281, 0.002865, 0.002909",\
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
            "0.2919, 0.3006, 0.3255, 0.3973, 0.659",\
            "0.5204, 0.529, 0.554, 0.6258, 0.8874",\
            "1.401, 1.414, 1.449, 1.527, 1.788",\
            "3.838, 3.883, 4.005, 4.24, 4.6" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.09441, 0.1014, 0.1273, 0.2434, 0.762",\
            "0.09427, 0.1014, 0.1274, 0.2433, 0.7621",\
            "0.09463, 0.1015, 0.1275, 0.2435, 0.7619",\
            "0.0979, 0.1031, 0.1295, 0.2452, 0.7621",\
            "0.1712, 0.174, 0.1864, 0.2727, 0.7686",\
            "0.6579, 0.6753, 0.7072, 0.7471, 1.019" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.2157, 0.2219, 0.2405, 0.2972, 0.5017",\
            "0.2286, 0.2348, 0.2534, 0.3101, 0.5147",\
            "0.2761, 0.2823, 0.3008, 0.3575, 0.5621",\
            "0.4708, 0.4769, 0.4955, 0.5521, 0.7569",\
            "1.09, 1.103, 1.139, 1.215, 1.424",\
            "1.911, 1.954, 2.067, 2.287, 2.621" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.07097, 0.07679, 0.09863, 0.1911, 0.5853",\
            "0.07119, 0.07694, 0.09866, 0.191, 0.5853",\
            "0.07113, 0.07733, 0.09879, 0.1911, 0.5854",\
            "0.07282, 0.07924, 0.101, 0.1929, 0.5854",\
            "0.185, 0.1881, 0.1999, 0.2608, 0.6111",\
            "0.6457, 0.6607, 0.6874, 0.7289, 0.9412" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004424, 0.004446, 0.004504, 0.004589, 0.004637",\
            "0.00441, 0.004433, 0.00449, 0.00458, 0.004632",\
            "0.004377, 0.004399, 0.004455, 0.004538, 0.004599",\
            "0.004324, 0.004342, 0.004381, 0.004449, 0.004517",\
            "0.004372, 0.004375, 0.004387, 0.004439, 0.004516",\
            "0.005256, 0.005225, 0.005151, 0.005048, 0.00498" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005761, 0.005791, 0.005871, 0.005998, 0.00607",\
            "0.005755, 0.005786, 0.005866, 0.005995, 0.006069",\
            "0.005738, 0.005768, 0.005842, 0.00596, 0.006045",\
            "0.005664, 0.005684, 0.005737, 0.005835, 0.005941",\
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
            "0.03508, 0.04397, 0.07728, 0.2106, 0.7437",\
            "0.03508, 0.04398, 0.07729, 0.2105, 0.7437",\
            "0.05329, 0.05946, 0.08615, 0.2112, 0.7437",\
            "0.2068, 0.2152, 0.235, 0.3014, 0.7573",\
            "0.6964, 0.7353, 0.8306, 0.9792, 1.201",\
            "1.95, 2.078, 2.44, 3.158, 3.957" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02436, 0.02792, 0.04088, 0.09169, 0.2938",\
            "0.03896, 0.04258, 0.05573, 0.1068, 0.3091",\
            "0.0945, 0.09803, 0.1111, 0.1625, 0.3651",\
            "0.2798, 0.2928, 0.3266, 0.3917, 0.5946",\
            "0.7651, 0.812, 0.9377, 1.183, 1.514",\
            "2.016, 2.143, 2.512, 3.333, 4.571" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02661, 0.03331, 0.05843, 0.1589, 0.5606",\
            "0.02662, 0.03331, 0.05842, 0.1589, 0.5606",\
            "0.03406, 0.03927, 0.06099, 0.1589, 0.5607",\
            "0.1311, 0.1349, 0.1435, 0.1999, 0.5628",\
            "0.5119, 0.5315, 0.5743, 0.6268, 0.7838",\
            "1.628, 1.714, 1.94, 2.308, 2.584" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004767, 0.004779, 0.004796, 0.004809, 0.004818",\
            "0.004688, 0.004711, 0.004754, 0.004793, 0.004814",\
            "0.004596, 0.004618, 0.004672, 0.004749, 0.0048",\
            "0.004587, 0.004592, 0.004613, 0.004675, 0.004761",\
            "0.004986, 0.00496, 0.004897, 0.004801, 0.004773",\
            "0.007226, 0.007137, 0.006885, 0.006355, 0.005647" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0008646, -0.0008482, -0.0008212, -0.0008007, -0.0007987",\
            "-0.0009961, -0.000965, -0.0009008, -0.0008345, -0.0008093",\
            "-0.001147, -0.001119, -0.001047, -0.0009273, -0.0008456",\
            "-0.001222, -0.001212, -0.001176, -0.001085, -0.0009522",\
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
            "0.04438, 0.0623, 0.1279, 0.3886, 1.431",\
            "0.09181, 0.1096, 0.1753, 0.4362, 1.478",\
            "0.2072, 0.2655, 0.37, 0.6308, 1.673",\
            "0.3118, 0.5003, 0.8664, 1.402, 2.453",\
            "-0.07395, 0.3876, 1.431, 3.216, 5.522" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.04154, 0.07708, 0.2104, 0.7435, 2.876",\
            "0.04157, 0.07708, 0.2103, 0.7435, 2.876",\
            "0.05785, 0.0861, 0.211, 0.7435, 2.876",\
            "0.2136, 0.2353, 0.3016, 0.7571, 2.876",\
            "0.7257, 0.8305, 0.9795, 1.202, 2.951",\
            "2.044, 2.438, 3.157, 3.957, 4.815" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.02686, 0.0407, 0.0915, 0.2936, 1.102",\
            "0.04151, 0.05556, 0.1066, 0.3089, 1.117",\
            "0.09699, 0.111, 0.1623, 0.3649, 1.173",\
            "0.2893, 0.3263, 0.3916, 0.5944, 1.403",\
            "0.7996, 0.9368, 1.183, 1.514, 2.323",\
            "2.11, 2.51, 3.332, 4.57, 6.005" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.03149, 0.05827, 0.1587, 0.5605, 2.168",\
            "0.0315, 0.05827, 0.1587, 0.5605, 2.167",\
            "0.0379, 0.06091, 0.1587, 0.5605, 2.167",\
            "0.1343, 0.1438, 0.2, 0.5627, 2.168",\
            "0.5273, 0.5747, 0.6273, 0.7839, 2.182",\
            "1.692, 1.939, 2.308, 2.585, 3.132" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001197, 0.001202, 0.001205, 0.001207, 0.001212",\
            "0.00118, 0.001191, 0.001201, 0.001206, 0.001211",\
            "0.001157, 0.001171, 0.00119, 0.001202, 0.00121",\
            "0.001152, 0.001157, 0.001172, 0.001193, 0.001209",\
            "0.001246, 0.001228, 0.001204, 0.001196, 0.001209",\
            "0.001794, 0.001726, 0.001593, 0.001416, 0.001306" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.01, 0.04, 0.15, 0.6, 2.4, 9.6");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.000224, -0.0002165, -0.0002115, -0.0002109, -0.0002168",\
            "-0.0002536, -0.0002361, -0.0002198, -0.0002136, -0.0002176",\
            "-0.0002913, -0.000272, -0.0002426, -0.0002225, -0.0002209",\
            "-0.0003131, -0.0003037, -0.0002813, -0.0002488, -0.0002323",\
            "-0.0002579, -0.0002734, -0.0002888, -0.0002853, -0.0002656",\
            "0.0001791, 9.553e-05, -4.676e-05, -0.0002003, -0.0002916" );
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
