library (ulvb_lean__tt_025C_0v45) {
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
  default_max_transition : 192;
  lu_table_template (delay_6x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.8, 3, 12, 48, 192");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  power_lut_template (energy_6x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.8, 3, 12, 48, 192");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  cell (ulvb_lean__tap) {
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
  cell (ulvb_lean__boot_conv) {
    area : 110.2620;
    cell_footprint : "boot_conv";
    cell_leakage_power : 0.05187;
    leakage_power () {
      when : "!A";
      value : 0.02599;
    }
    leakage_power () {
      when : "A";
      value : 0.07775;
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
      capacitance : 0.007095;
      rise_capacitance : 0.007217;
      fall_capacitance : 0.006974;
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
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.749, 2.922, 3.371, 4.312, 5.979",\
            "2.999, 3.17, 3.613, 4.54, 6.174",\
            "4.089, 4.258, 4.696, 5.612, 7.218",\
            "8.687, 8.854, 9.288, 10.19, 11.77",\
            "25.15, 25.48, 26.3, 27.88, 30.06",\
            "68.74, 69.65, 71.74, 75.96, 83.58" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.9481, 1.119, 1.535, 2.345, 4.019",\
            "0.9382, 1.103, 1.515, 2.306, 3.866",\
            "0.9264, 1.091, 1.497, 2.276, 3.771",\
            "0.9284, 1.091, 1.489, 2.244, 3.658",\
            "2.005, 2.258, 2.863, 3.76, 4.736",\
            "7.379, 7.75, 8.913, 11.97, 16.2" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7.169, 7.428, 8.014, 9.148, 11.48",\
            "7.337, 7.595, 8.178, 9.304, 11.62",\
            "8.206, 8.461, 9.039, 10.15, 12.44",\
            "12.59, 12.84, 13.41, 14.51, 16.78",\
            "30.78, 31.04, 31.62, 32.71, 34.93",\
            "89.86, 90.74, 92.66, 95.65, 99.72" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.295, 2.423, 2.741, 3.69, 6.062",\
            "2.289, 2.413, 2.735, 3.666, 6.032",\
            "2.277, 2.412, 2.708, 3.627, 5.962",\
            "2.259, 2.377, 2.676, 3.574, 5.889",\
            "2.463, 2.538, 2.749, 3.547, 5.799",\
            "9.931, 9.932, 9.81, 9.741, 11.67" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006801, 0.006797, 0.006784, 0.006733, 0.006532",\
            "0.006808, 0.006804, 0.006791, 0.006737, 0.006539",\
            "0.006812, 0.006809, 0.006795, 0.006744, 0.006556",\
            "0.006809, 0.006805, 0.006792, 0.006737, 0.006533",\
            "0.006788, 0.006785, 0.00677, 0.006715, 0.00651",\
            "0.00677, 0.006767, 0.006752, 0.006695, 0.006482" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01038, 0.01039, 0.01041, 0.01042, 0.01042",\
            "0.01038, 0.01039, 0.01042, 0.01043, 0.01043",\
            "0.01038, 0.01039, 0.01042, 0.01044, 0.01043",\
            "0.01036, 0.01037, 0.0104, 0.01042, 0.01042",\
            "0.01034, 0.01035, 0.01038, 0.0104, 0.01042",\
            "0.01048, 0.01045, 0.01042, 0.01043, 0.01045" );
        }
      }
    }
  }
  cell (ulvb_lean__boot_ee) {
    area : 119.6460;
    cell_footprint : "boot_ee";
    cell_leakage_power : 0.06573;
    leakage_power () {
      when : "!A";
      value : 0.05201;
    }
    leakage_power () {
      when : "A";
      value : 0.07944;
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
      capacitance : 0.009737;
      rise_capacitance : 0.01005;
      fall_capacitance : 0.009426;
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
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.236, 3.438, 3.978, 5.18, 7.553",\
            "3.456, 3.653, 4.179, 5.346, 7.619",\
            "4.547, 4.74, 5.258, 6.407, 8.63",\
            "9.202, 9.392, 9.9, 11.02, 13.2",\
            "26.65, 26.96, 27.76, 29.35, 31.83",\
            "74.43, 75.22, 77.19, 81.45, 88.93" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.111, 1.324, 1.886, 3.081, 6.263",\
            "1.086, 1.293, 1.834, 2.983, 5.884",\
            "1.071, 1.277, 1.812, 2.934, 5.695",\
            "1.075, 1.279, 1.804, 2.899, 5.56",\
            "1.913, 2.194, 2.887, 4.011, 6.115",\
            "6.355, 6.81, 8.193, 11.64, 16.94" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "11.57, 11.96, 12.84, 14.49, 17.84",\
            "11.66, 12.05, 12.91, 14.54, 17.86",\
            "12.42, 12.8, 13.66, 15.26, 18.52",\
            "16.76, 17.14, 17.98, 19.57, 22.77",\
            "35.3, 35.68, 36.52, 38.1, 41.28",\
            "104.6, 105.5, 107.4, 110.1, 114.3" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.472, 3.668, 4.162, 5.484, 8.996",\
            "3.439, 3.63, 4.112, 5.42, 8.884",\
            "3.393, 3.59, 4.051, 5.342, 8.714",\
            "3.354, 3.542, 3.998, 5.243, 8.577",\
            "3.407, 3.587, 4.017, 5.218, 8.454",\
            "10.76, 10.55, 10.11, 9.91, 12.24" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00618, 0.006178, 0.006177, 0.006174, 0.00618",\
            "0.006199, 0.006198, 0.006193, 0.006189, 0.006192",\
            "0.006197, 0.006201, 0.006203, 0.006199, 0.006204",\
            "0.006156, 0.006165, 0.006178, 0.006183, 0.006176",\
            "0.006103, 0.006113, 0.006131, 0.006149, 0.006158",\
            "0.00607, 0.00608, 0.0061, 0.006124, 0.006149" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01088, 0.0109, 0.01091, 0.01091, 0.01091",\
            "0.01088, 0.0109, 0.01091, 0.01092, 0.01091",\
            "0.01088, 0.01089, 0.01091, 0.01092, 0.01092",\
            "0.01086, 0.01087, 0.01089, 0.01091, 0.01091",\
            "0.01081, 0.01082, 0.01084, 0.01087, 0.01089",\
            "0.01083, 0.01083, 0.01085, 0.01087, 0.0109" );
        }
      }
    }
  }
  cell (ulvb_lean__buf_8) {
    area : 30.4980;
    cell_footprint : "buf";
    cell_leakage_power : 0.01862;
    leakage_power () {
      when : "!A";
      value : 0.01529;
    }
    leakage_power () {
      when : "A";
      value : 0.02195;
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
      capacitance : 0.004042;
      rise_capacitance : 0.004086;
      fall_capacitance : 0.003997;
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
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "4.26, 4.503, 5.349, 8.587, 21.43",\
            "4.571, 4.814, 5.661, 8.9, 21.74",\
            "5.71, 5.953, 6.8, 10.04, 22.88",\
            "10.37, 10.62, 11.46, 14.7, 27.55",\
            "28.53, 28.8, 29.67, 32.89, 45.73",\
            "81.82, 82.57, 84.43, 88.61, 101.5" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.901, 2.313, 3.885, 10.33, 36.37",\
            "1.901, 2.313, 3.885, 10.33, 36.36",\
            "1.903, 2.314, 3.887, 10.33, 36.36",\
            "1.905, 2.316, 3.887, 10.33, 36.37",\
            "2.381, 2.729, 4.138, 10.39, 36.36",\
            "8.043, 8.291, 9.201, 13.83, 37.5" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.518, 9.831, 10.7, 13.15, 21.89",\
            "9.829, 10.14, 11.01, 13.47, 22.2",\
            "10.97, 11.29, 12.15, 14.61, 23.34",\
            "15.67, 15.98, 16.85, 19.31, 28.05",\
            "34.53, 34.85, 35.72, 38.18, 46.92",\
            "103.8, 104.5, 106.2, 109.5, 118.4" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.041, 3.32, 4.292, 8.359, 26.02",\
            "3.045, 3.32, 4.295, 8.359, 26.01",\
            "3.057, 3.327, 4.296, 8.36, 26.02",\
            "3.041, 3.32, 4.293, 8.372, 26.02",\
            "3.086, 3.36, 4.324, 8.367, 26.01",\
            "7.754, 7.915, 8.419, 11.1, 26.85" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003036, 0.003049, 0.003072, 0.003088, 0.003098",\
            "0.003035, 0.003048, 0.003072, 0.00309, 0.003099",\
            "0.003028, 0.00304, 0.003063, 0.003085, 0.003099",\
            "0.002994, 0.003005, 0.003025, 0.003051, 0.003082",\
            "0.002938, 0.002948, 0.00297, 0.003001, 0.003032",\
            "0.002896, 0.002905, 0.002925, 0.002957, 0.002993" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003721, 0.003736, 0.003768, 0.003802, 0.003816",\
            "0.003719, 0.003733, 0.003766, 0.003802, 0.003816",\
            "0.003712, 0.003726, 0.003758, 0.003796, 0.003812",\
            "0.003695, 0.003708, 0.003734, 0.003769, 0.003794",\
            "0.003649, 0.003659, 0.003682, 0.003718, 0.003752",\
            "0.00361, 0.003617, 0.003636, 0.003671, 0.003711" );
        }
      }
    }
  }
  cell (ulvb_lean__clkbuf_16) {
    area : 58.6500;
    cell_footprint : "clkbuf";
    cell_leakage_power : 0.03279;
    leakage_power () {
      when : "!A";
      value : 0.02037;
    }
    leakage_power () {
      when : "A";
      value : 0.04521;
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
      capacitance : 0.01033;
      rise_capacitance : 0.01037;
      fall_capacitance : 0.01029;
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
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7.604, 7.768, 8.302, 10.07, 16.56",\
            "7.914, 8.077, 8.612, 10.38, 16.87",\
            "9.05, 9.214, 9.748, 11.51, 18",\
            "13.71, 13.87, 14.4, 16.17, 22.66",\
            "32.38, 32.54, 33.08, 34.85, 41.34",\
            "96.33, 96.75, 97.94, 100.7, 107.6" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.643, 2.838, 3.574, 6.618, 19.41",\
            "2.642, 2.837, 3.574, 6.618, 19.41",\
            "2.645, 2.843, 3.579, 6.619, 19.41",\
            "2.64, 2.837, 3.575, 6.619, 19.41",\
            "2.688, 2.882, 3.608, 6.633, 19.41",\
            "7.863, 7.991, 8.433, 10.44, 21.17" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.957, 7.089, 7.504, 8.771, 13.17",\
            "7.271, 7.402, 7.818, 9.086, 13.49",\
            "8.421, 8.553, 8.968, 10.24, 14.64",\
            "13.13, 13.26, 13.67, 14.94, 19.35",\
            "31.99, 32.12, 32.54, 33.81, 38.22",\
            "96.9, 97.29, 98.4, 100.8, 105.9" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.205, 2.34, 2.845, 4.878, 13.62",\
            "2.203, 2.342, 2.841, 4.88, 13.63",\
            "2.215, 2.342, 2.846, 4.885, 13.63",\
            "2.207, 2.345, 2.845, 4.88, 13.63",\
            "2.272, 2.406, 2.892, 4.902, 13.63",\
            "7.572, 7.674, 7.965, 9.048, 15.77" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005791, 0.005807, 0.005849, 0.005914, 0.005958",\
            "0.005787, 0.005803, 0.005845, 0.005913, 0.005959",\
            "0.005774, 0.005791, 0.005832, 0.005897, 0.005951",\
            "0.005734, 0.005748, 0.005782, 0.005836, 0.005902",\
            "0.005627, 0.005639, 0.00567, 0.005725, 0.005788",\
            "0.005532, 0.005542, 0.005569, 0.005623, 0.005692" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.007945, 0.007962, 0.008007, 0.008071, 0.008106",\
            "0.007943, 0.00796, 0.008005, 0.008074, 0.00811",\
            "0.007933, 0.00795, 0.007994, 0.008064, 0.008109",\
            "0.007893, 0.007906, 0.007941, 0.008001, 0.008061",\
            "0.007781, 0.007793, 0.007825, 0.007885, 0.00796",\
            "0.007695, 0.007704, 0.007729, 0.007784, 0.007861" );
        }
      }
    }
  }
  cell (ulvb_lean__decap) {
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
  cell (ulvb_lean__fill_1) {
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
  cell (ulvb_lean__fill_2) {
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
  cell (ulvb_lean__fill_4) {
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
  cell (ulvb_lean__fill_8) {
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
  cell (ulvb_lean__inv_16) {
    area : 44.5740;
    cell_footprint : "inv";
    cell_leakage_power : 0.0257;
    leakage_power () {
      when : "!A";
      value : 0.04161;
    }
    leakage_power () {
      when : "A";
      value : 0.009777;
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
      capacitance : 0.02879;
      rise_capacitance : 0.02905;
      fall_capacitance : 0.02852;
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
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.9165, 1.026, 1.432, 3.042, 9.46",\
            "1.223, 1.334, 1.742, 3.355, 9.775",\
            "2.364, 2.475, 2.886, 4.503, 10.93",\
            "6.967, 7.13, 7.596, 9.213, 15.64",\
            "21.15, 21.81, 23.67, 27.58, 34.53",\
            "58.87, 61.46, 68.8, 84.22, 106.2" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.294, 1.511, 2.325, 5.581, 18.61",\
            "1.294, 1.511, 2.325, 5.581, 18.61",\
            "1.297, 1.511, 2.324, 5.581, 18.61",\
            "2.326, 2.448, 3.003, 5.786, 18.61",\
            "9.744, 9.901, 10.33, 11.26, 20.4",\
            "40.26, 40.83, 42.23, 44.42, 46.67" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.6759, 0.7494, 1.023, 2.107, 6.431",\
            "0.9825, 1.057, 1.332, 2.418, 6.742",\
            "2.116, 2.191, 2.467, 3.556, 7.884",\
            "6.422, 6.588, 7.063, 8.224, 12.55",\
            "18.52, 19.21, 21.15, 25.25, 31.25",\
            "46.34, 49.03, 56.74, 73.12, 96.53" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.8852, 1.036, 1.601, 3.864, 12.91",\
            "0.8851, 1.036, 1.602, 3.864, 12.91",\
            "0.9242, 1.065, 1.608, 3.864, 12.91",\
            "2.386, 2.452, 2.724, 4.39, 12.91",\
            "10.35, 10.55, 11.06, 11.87, 16.42",\
            "42.88, 43.7, 45.65, 48.39, 50.44" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006452, 0.006456, 0.006463, 0.00647, 0.006478",\
            "0.006407, 0.006417, 0.006438, 0.006461, 0.006476",\
            "0.006324, 0.006339, 0.006375, 0.006429, 0.006467",\
            "0.006224, 0.006238, 0.006277, 0.006348, 0.00643",\
            "0.006145, 0.006156, 0.006186, 0.00625, 0.006338",\
            "0.006191, 0.006189, 0.006187, 0.006201, 0.006254" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0008838, -0.0008808, -0.000875, -0.0008691, -0.0008657",\
            "-0.000927, -0.0009179, -0.0008991, -0.0008792, -0.0008685",\
            "-0.001017, -0.001002, -0.0009635, -0.000911, -0.0008791",\
            "-0.00113, -0.001115, -0.001074, -0.0009938, -0.0009165",\
            "-0.001209, -0.001199, -0.00117, -0.001102, -0.001002",\
            "-0.001145, -0.001148, -0.001151, -0.00114, -0.001089" );
        }
      }
    }
  }
  cell (ulvb_lean__inv_4) {
    area : 16.4220;
    cell_footprint : "inv";
    cell_leakage_power : 0.00643;
    leakage_power () {
      when : "!A";
      value : 0.01039;
    }
    leakage_power () {
      when : "A";
      value : 0.002471;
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
      capacitance : 0.007247;
      rise_capacitance : 0.007292;
      fall_capacitance : 0.007202;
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
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.998, 1.432, 3.041, 9.46, 35.12",\
            "1.306, 1.742, 3.354, 9.774, 35.44",\
            "2.447, 2.885, 4.503, 10.93, 36.59",\
            "7.09, 7.595, 9.212, 15.64, 41.32",\
            "21.64, 23.67, 27.58, 34.52, 60.2",\
            "60.83, 68.79, 84.22, 106.2, 135.8" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.453, 2.322, 5.578, 18.6, 70.7",\
            "1.454, 2.322, 5.578, 18.6, 70.7",\
            "1.455, 2.322, 5.578, 18.61, 70.7",\
            "2.412, 2.999, 5.783, 18.61, 70.71",\
            "9.857, 10.32, 11.25, 20.4, 70.71",\
            "40.68, 42.21, 44.41, 46.67, 79.29" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.7308, 1.023, 2.107, 6.431, 23.72",\
            "1.038, 1.331, 2.417, 6.742, 24.03",\
            "2.172, 2.467, 3.556, 7.883, 25.17",\
            "6.548, 7.062, 8.224, 12.55, 29.85",\
            "19.04, 21.15, 25.25, 31.25, 48.54",\
            "48.37, 56.72, 73.12, 96.53, 123.4" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.9969, 1.6, 3.863, 12.91, 49.1",\
            "0.9971, 1.6, 3.863, 12.91, 49.11",\
            "1.028, 1.607, 3.863, 12.91, 49.11",\
            "2.435, 2.722, 4.388, 12.91, 49.1",\
            "10.5, 11.06, 11.87, 16.41, 49.2",\
            "43.49, 45.64, 48.38, 50.44, 65.06" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001626, 0.001628, 0.00163, 0.001632, 0.001638",\
            "0.001616, 0.001622, 0.001627, 0.001631, 0.001638",\
            "0.001596, 0.001606, 0.001619, 0.001629, 0.001638",\
            "0.001571, 0.001581, 0.001599, 0.00162, 0.001635",\
            "0.00155, 0.001558, 0.001574, 0.001597, 0.001627",\
            "0.00156, 0.001559, 0.001562, 0.001576, 0.001596" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0002338, -0.0002321, -0.0002305, -0.0002301, -0.0002299",\
            "-0.0002436, -0.0002382, -0.0002329, -0.0002307, -0.0002301",\
            "-0.0002648, -0.0002544, -0.0002414, -0.0002333, -0.0002308",\
            "-0.0002931, -0.000282, -0.0002621, -0.0002428, -0.0002336",\
            "-0.0003142, -0.0003061, -0.0002893, -0.0002642, -0.000243",\
            "-0.0003007, -0.0003017, -0.000299, -0.000286, -0.000263" );
        }
      }
    }
  }
  cell (ulvb_lean__tie_hi) {
    area : 9.3840;
    cell_footprint : "tie_hi";
    cell_leakage_power : 8.782e-07;
    leakage_power () {
      value : 8.782e-07;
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
  cell (ulvb_lean__tie_lo) {
    area : 9.3840;
    cell_footprint : "tie_lo";
    cell_leakage_power : -1.659e-06;
    leakage_power () {
      value : -1.659e-06;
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
