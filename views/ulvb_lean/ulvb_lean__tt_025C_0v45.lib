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
      capacitance : 0.007096;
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
            "2.749, 2.922, 3.371, 4.311, 5.979",\
            "2.999, 3.17, 3.613, 4.54, 6.174",\
            "4.089, 4.258, 4.695, 5.61, 7.217",\
            "8.686, 8.854, 9.288, 10.19, 11.77",\
            "25.15, 25.48, 26.3, 27.88, 30.06",\
            "68.74, 69.65, 71.74, 75.95, 83.58" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.948, 1.117, 1.535, 2.344, 4.019",\
            "0.937, 1.103, 1.515, 2.305, 3.866",\
            "0.9266, 1.091, 1.497, 2.276, 3.772",\
            "0.9292, 1.092, 1.49, 2.246, 3.661",\
            "2.009, 2.265, 2.875, 3.766, 4.743",\
            "7.398, 7.78, 8.96, 11.98, 16.22" );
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
            "89.86, 90.73, 92.65, 95.65, 99.72" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.297, 2.427, 2.741, 3.691, 6.061",\
            "2.29, 2.414, 2.729, 3.669, 6.031",\
            "2.277, 2.406, 2.708, 3.623, 5.966",\
            "2.258, 2.378, 2.676, 3.575, 5.889",\
            "2.468, 2.541, 2.763, 3.55, 5.805",\
            "9.988, 9.939, 9.832, 9.754, 11.75" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006801, 0.006798, 0.006785, 0.006729, 0.006529",\
            "0.006809, 0.006805, 0.006792, 0.006739, 0.00654",\
            "0.006812, 0.006808, 0.006795, 0.006746, 0.006552",\
            "0.006807, 0.006803, 0.00679, 0.006734, 0.006532",\
            "0.006788, 0.006786, 0.006769, 0.006714, 0.006511",\
            "0.006771, 0.006766, 0.006751, 0.006692, 0.006475" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01038, 0.01039, 0.01041, 0.01042, 0.01042",\
            "0.01038, 0.01039, 0.01042, 0.01043, 0.01043",\
            "0.01038, 0.01039, 0.01042, 0.01044, 0.01043",\
            "0.01036, 0.01038, 0.0104, 0.01042, 0.01042",\
            "0.01035, 0.01036, 0.01038, 0.0104, 0.01042",\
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
            "3.455, 3.653, 4.179, 5.346, 7.618",\
            "4.546, 4.738, 5.257, 6.405, 8.626",\
            "9.202, 9.392, 9.9, 11.03, 13.2",\
            "26.65, 26.96, 27.76, 29.35, 31.84",\
            "74.43, 75.23, 77.19, 81.45, 88.93" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.11, 1.324, 1.884, 3.082, 6.26",\
            "1.085, 1.292, 1.834, 2.983, 5.882",\
            "1.071, 1.277, 1.811, 2.932, 5.689",\
            "1.078, 1.28, 1.806, 2.903, 5.566",\
            "1.92, 2.198, 2.897, 4.016, 6.126",\
            "6.456, 6.831, 8.213, 11.75, 16.99" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "11.57, 11.96, 12.84, 14.49, 17.84",\
            "11.66, 12.05, 12.91, 14.54, 17.86",\
            "12.42, 12.8, 13.66, 15.26, 18.52",\
            "16.76, 17.14, 17.98, 19.56, 22.77",\
            "35.3, 35.68, 36.53, 38.1, 41.28",\
            "104.6, 105.5, 107.4, 110.1, 114.3" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.471, 3.669, 4.155, 5.49, 8.999",\
            "3.438, 3.63, 4.111, 5.419, 8.888",\
            "3.394, 3.588, 4.046, 5.334, 8.712",\
            "3.353, 3.541, 3.996, 5.242, 8.567",\
            "3.415, 3.59, 4.025, 5.23, 8.461",\
            "10.77, 10.63, 10.12, 9.966, 12.26" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00618, 0.006179, 0.006176, 0.006173, 0.006178",\
            "0.006199, 0.006198, 0.006194, 0.006189, 0.006191",\
            "0.006195, 0.006199, 0.006202, 0.006198, 0.006197",\
            "0.006155, 0.006163, 0.006175, 0.006181, 0.006176",\
            "0.006103, 0.006114, 0.00613, 0.006151, 0.006154",\
            "0.006072, 0.006082, 0.006101, 0.006125, 0.00616" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01088, 0.0109, 0.01091, 0.01091, 0.01091",\
            "0.01088, 0.0109, 0.01091, 0.01092, 0.01091",\
            "0.01088, 0.01089, 0.01092, 0.01092, 0.01092",\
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
      capacitance : 0.004041;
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
            "28.53, 28.8, 29.68, 32.89, 45.73",\
            "81.82, 82.57, 84.44, 88.62, 101.5" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.902, 2.313, 3.885, 10.33, 36.37",\
            "1.901, 2.313, 3.885, 10.33, 36.36",\
            "1.903, 2.314, 3.889, 10.33, 36.36",\
            "1.906, 2.317, 3.887, 10.33, 36.37",\
            "2.391, 2.74, 4.14, 10.39, 36.36",\
            "8.064, 8.397, 9.238, 13.84, 37.52" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.518, 9.831, 10.7, 13.16, 21.89",\
            "9.829, 10.14, 11.01, 13.47, 22.2",\
            "10.97, 11.29, 12.15, 14.61, 23.35",\
            "15.67, 15.98, 16.85, 19.31, 28.05",\
            "34.53, 34.85, 35.72, 38.18, 46.92",\
            "103.8, 104.5, 106.2, 109.5, 118.4" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.041, 3.32, 4.292, 8.358, 26.02",\
            "3.045, 3.32, 4.296, 8.359, 26.01",\
            "3.05, 3.324, 4.294, 8.359, 26.01",\
            "3.041, 3.32, 4.293, 8.361, 26.02",\
            "3.091, 3.364, 4.327, 8.371, 26.01",\
            "7.829, 7.98, 8.44, 11.15, 26.88" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003036, 0.003049, 0.003072, 0.003088, 0.003097",\
            "0.003035, 0.003048, 0.003072, 0.00309, 0.003098",\
            "0.003029, 0.003041, 0.003063, 0.003086, 0.003099",\
            "0.002994, 0.003005, 0.003025, 0.003052, 0.003081",\
            "0.002938, 0.002948, 0.00297, 0.003002, 0.003032",\
            "0.002896, 0.002905, 0.002925, 0.002959, 0.002995" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003721, 0.003736, 0.003768, 0.003802, 0.003816",\
            "0.003719, 0.003733, 0.003766, 0.003802, 0.003816",\
            "0.003711, 0.003727, 0.003758, 0.003797, 0.003812",\
            "0.003695, 0.003708, 0.003735, 0.003769, 0.003794",\
            "0.003648, 0.003659, 0.003682, 0.003718, 0.003753",\
            "0.003609, 0.003618, 0.003636, 0.003671, 0.003712" );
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
            "9.051, 9.214, 9.748, 11.51, 18",\
            "13.71, 13.87, 14.4, 16.17, 22.66",\
            "32.38, 32.54, 33.08, 34.85, 41.34",\
            "96.33, 96.75, 97.93, 100.7, 107.7" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.643, 2.839, 3.576, 6.618, 19.41",\
            "2.643, 2.838, 3.573, 6.618, 19.41",\
            "2.643, 2.846, 3.58, 6.623, 19.41",\
            "2.641, 2.838, 3.576, 6.619, 19.41",\
            "2.694, 2.888, 3.612, 6.635, 19.41",\
            "7.874, 8.023, 8.502, 10.51, 21.19" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.957, 7.089, 7.504, 8.771, 13.17",\
            "7.271, 7.402, 7.818, 9.086, 13.49",\
            "8.421, 8.552, 8.968, 10.24, 14.64",\
            "13.13, 13.26, 13.67, 14.94, 19.35",\
            "31.99, 32.12, 32.54, 33.81, 38.22",\
            "96.89, 97.28, 98.4, 100.8, 105.9" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.204, 2.34, 2.842, 4.878, 13.63",\
            "2.203, 2.346, 2.841, 4.879, 13.62",\
            "2.212, 2.341, 2.846, 4.881, 13.63",\
            "2.208, 2.345, 2.846, 4.881, 13.63",\
            "2.277, 2.407, 2.905, 4.906, 13.63",\
            "7.587, 7.719, 7.989, 9.074, 15.79" );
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
            "0.005774, 0.00579, 0.005832, 0.005899, 0.005951",\
            "0.005734, 0.005748, 0.005782, 0.005836, 0.005902",\
            "0.005627, 0.005639, 0.00567, 0.005725, 0.005789",\
            "0.005533, 0.005543, 0.005568, 0.005624, 0.005693" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.007945, 0.007962, 0.008006, 0.008071, 0.008106",\
            "0.007943, 0.00796, 0.008005, 0.008074, 0.00811",\
            "0.007934, 0.00795, 0.007993, 0.008064, 0.008109",\
            "0.007893, 0.007906, 0.007941, 0.008001, 0.008062",\
            "0.00778, 0.007792, 0.007825, 0.007885, 0.007961",\
            "0.007694, 0.007704, 0.007727, 0.007784, 0.007861" );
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
      rise_capacitance : 0.02906;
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
            "21.14, 21.81, 23.67, 27.58, 34.52",\
            "58.87, 61.46, 68.8, 84.22, 106.2" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.293, 1.511, 2.325, 5.581, 18.61",\
            "1.294, 1.511, 2.325, 5.582, 18.61",\
            "1.297, 1.511, 2.324, 5.581, 18.61",\
            "2.327, 2.449, 3.003, 5.786, 18.61",\
            "9.748, 9.904, 10.33, 11.26, 20.4",\
            "40.25, 40.82, 42.23, 44.42, 46.67" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.6759, 0.7494, 1.023, 2.107, 6.431",\
            "0.9825, 1.057, 1.332, 2.417, 6.742",\
            "2.116, 2.191, 2.467, 3.556, 7.884",\
            "6.422, 6.588, 7.062, 8.224, 12.55",\
            "18.53, 19.21, 21.15, 25.25, 31.25",\
            "46.35, 49.03, 56.74, 73.12, 96.53" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.8852, 1.036, 1.602, 3.864, 12.91",\
            "0.8851, 1.036, 1.602, 3.864, 12.91",\
            "0.9243, 1.065, 1.608, 3.864, 12.91",\
            "2.387, 2.453, 2.724, 4.39, 12.91",\
            "10.35, 10.55, 11.06, 11.88, 16.42",\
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
            "0.006324, 0.006339, 0.006376, 0.006429, 0.006468",\
            "0.006225, 0.006239, 0.006278, 0.006349, 0.00643",\
            "0.006146, 0.006157, 0.006187, 0.006251, 0.006339",\
            "0.006192, 0.00619, 0.006188, 0.006202, 0.006253" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0008839, -0.0008809, -0.0008751, -0.0008693, -0.0008658",\
            "-0.0009272, -0.0009181, -0.0008993, -0.0008793, -0.0008685",\
            "-0.001018, -0.001003, -0.0009646, -0.0009115, -0.0008797",\
            "-0.00113, -0.001116, -0.001074, -0.0009943, -0.0009162",\
            "-0.001209, -0.001199, -0.00117, -0.001103, -0.001002",\
            "-0.001144, -0.001145, -0.001149, -0.001139, -0.001088" );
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
            "2.447, 2.885, 4.502, 10.93, 36.59",\
            "7.09, 7.596, 9.212, 15.64, 41.31",\
            "21.64, 23.66, 27.58, 34.53, 60.2",\
            "60.82, 68.79, 84.22, 106.2, 135.8" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.453, 2.322, 5.578, 18.6, 70.7",\
            "1.454, 2.322, 5.579, 18.6, 70.71",\
            "1.454, 2.322, 5.578, 18.61, 70.7",\
            "2.414, 2.999, 5.783, 18.61, 70.71",\
            "9.856, 10.32, 11.25, 20.39, 70.71",\
            "40.67, 42.21, 44.41, 46.67, 79.28" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.7308, 1.023, 2.107, 6.431, 23.72",\
            "1.038, 1.331, 2.417, 6.742, 24.03",\
            "2.172, 2.467, 3.556, 7.884, 25.17",\
            "6.548, 7.062, 8.224, 12.55, 29.85",\
            "19.04, 21.15, 25.25, 31.25, 48.54",\
            "48.38, 56.73, 73.12, 96.53, 123.4" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.9969, 1.6, 3.863, 12.91, 49.1",\
            "0.9971, 1.6, 3.863, 12.91, 49.11",\
            "1.028, 1.607, 3.863, 12.91, 49.11",\
            "2.434, 2.722, 4.388, 12.91, 49.11",\
            "10.5, 11.06, 11.87, 16.41, 49.2",\
            "43.49, 45.63, 48.38, 50.44, 65.06" );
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
            "0.001571, 0.001581, 0.001599, 0.00162, 0.001634",\
            "0.001551, 0.001559, 0.001575, 0.001597, 0.001627",\
            "0.00156, 0.001559, 0.001562, 0.001575, 0.001596" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0002339, -0.0002321, -0.0002306, -0.0002301, -0.00023",\
            "-0.0002435, -0.0002383, -0.000233, -0.0002307, -0.0002301",\
            "-0.000265, -0.0002544, -0.0002414, -0.0002334, -0.0002309",\
            "-0.000293, -0.0002819, -0.0002618, -0.0002427, -0.0002336",\
            "-0.0003139, -0.0003059, -0.000289, -0.000264, -0.000243",\
            "-0.0003002, -0.0003011, -0.0002985, -0.0002855, -0.0002627" );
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
