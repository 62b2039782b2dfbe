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
      fall_capacitance : 0.006975;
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
            "2.999, 3.17, 3.612, 4.54, 6.174",\
            "4.088, 4.258, 4.695, 5.611, 7.221",\
            "8.687, 8.853, 9.289, 10.19, 11.77",\
            "25.15, 25.48, 26.3, 27.88, 30.06",\
            "68.74, 69.65, 71.74, 75.95, 83.58" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.9477, 1.117, 1.536, 2.344, 4.019",\
            "0.9391, 1.103, 1.515, 2.306, 3.867",\
            "0.9316, 1.095, 1.504, 2.281, 3.779",\
            "0.954, 1.109, 1.499, 2.278, 3.681",\
            "2.009, 2.265, 2.875, 3.765, 4.772",\
            "7.398, 7.779, 8.96, 11.98, 16.22" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7.169, 7.428, 8.014, 9.147, 11.48",\
            "7.337, 7.595, 8.178, 9.305, 11.62",\
            "8.207, 8.462, 9.039, 10.15, 12.44",\
            "12.59, 12.84, 13.41, 14.52, 16.78",\
            "30.78, 31.04, 31.62, 32.72, 34.94",\
            "89.86, 90.73, 92.65, 95.65, 99.72" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.296, 2.423, 2.742, 3.69, 6.061",\
            "2.289, 2.415, 2.731, 3.668, 6.028",\
            "2.276, 2.404, 2.707, 3.623, 5.963",\
            "2.291, 2.417, 2.697, 3.598, 5.903",\
            "2.709, 2.683, 2.785, 3.571, 5.878",\
            "9.988, 9.939, 9.832, 9.754, 11.75" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006801, 0.006798, 0.006783, 0.00673, 0.006532",\
            "0.006808, 0.006805, 0.006792, 0.006737, 0.006536",\
            "0.006811, 0.006807, 0.006792, 0.006739, 0.006543",\
            "0.006811, 0.006804, 0.006792, 0.006734, 0.006547",\
            "0.006794, 0.006791, 0.006774, 0.006719, 0.006497",\
            "0.006771, 0.006766, 0.006751, 0.006692, 0.006475" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01038, 0.01039, 0.01041, 0.01042, 0.01042",\
            "0.01038, 0.01039, 0.01042, 0.01043, 0.01043",\
            "0.01038, 0.01039, 0.01042, 0.01044, 0.01043",\
            "0.01036, 0.01038, 0.0104, 0.01042, 0.01043",\
            "0.01035, 0.01036, 0.01038, 0.01041, 0.01043",\
            "0.01048, 0.01045, 0.01042, 0.01044, 0.01045" );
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
            "3.455, 3.652, 4.178, 5.346, 7.619",\
            "4.548, 4.738, 5.257, 6.407, 8.632",\
            "9.205, 9.393, 9.901, 11.02, 13.21",\
            "26.65, 26.96, 27.76, 29.35, 31.84",\
            "74.43, 75.23, 77.19, 81.45, 88.93" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.11, 1.324, 1.885, 3.082, 6.262",\
            "1.086, 1.293, 1.834, 2.985, 5.884",\
            "1.073, 1.284, 1.815, 2.937, 5.704",\
            "1.104, 1.293, 1.836, 2.929, 5.602",\
            "1.92, 2.198, 2.897, 4.024, 6.192",\
            "6.455, 6.831, 8.213, 11.75, 16.99" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "11.57, 11.96, 12.84, 14.49, 17.84",\
            "11.66, 12.05, 12.91, 14.54, 17.86",\
            "12.42, 12.8, 13.66, 15.26, 18.52",\
            "16.76, 17.14, 17.98, 19.57, 22.78",\
            "35.29, 35.67, 36.53, 38.11, 41.28",\
            "104.6, 105.5, 107.4, 110.1, 114.3" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.472, 3.672, 4.159, 5.49, 8.998",\
            "3.442, 3.635, 4.111, 5.419, 8.888",\
            "3.391, 3.592, 4.051, 5.339, 8.708",\
            "3.411, 3.578, 4.046, 5.28, 8.588",\
            "3.552, 3.656, 4.191, 5.401, 8.546",\
            "10.77, 10.63, 10.12, 9.966, 12.26" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006179, 0.006178, 0.006176, 0.006175, 0.00618",\
            "0.006199, 0.006197, 0.006192, 0.006188, 0.006191",\
            "0.006192, 0.006196, 0.006196, 0.00619, 0.006195",\
            "0.006159, 0.006166, 0.006178, 0.00619, 0.006188",\
            "0.006106, 0.006117, 0.006133, 0.006145, 0.006167",\
            "0.006072, 0.006082, 0.006101, 0.006125, 0.00616" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.01088, 0.0109, 0.01091, 0.01091, 0.01091",\
            "0.01088, 0.0109, 0.01091, 0.01092, 0.01091",\
            "0.01088, 0.01089, 0.01092, 0.01093, 0.01092",\
            "0.01086, 0.01087, 0.01089, 0.01091, 0.01091",\
            "0.01082, 0.01082, 0.01084, 0.01087, 0.01089",\
            "0.01083, 0.01084, 0.01085, 0.01087, 0.0109" );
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
            "5.711, 5.954, 6.8, 10.04, 22.88",\
            "10.37, 10.62, 11.46, 14.7, 27.55",\
            "28.53, 28.8, 29.68, 32.9, 45.73",\
            "81.82, 82.57, 84.44, 88.62, 101.5" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.901, 2.313, 3.885, 10.33, 36.37",\
            "1.901, 2.312, 3.885, 10.33, 36.36",\
            "1.907, 2.315, 3.889, 10.33, 36.36",\
            "1.94, 2.344, 3.895, 10.34, 36.37",\
            "2.391, 2.74, 4.233, 10.41, 36.38",\
            "8.064, 8.397, 9.238, 13.84, 37.54" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.518, 9.831, 10.7, 13.16, 21.89",\
            "9.828, 10.14, 11.01, 13.47, 22.2",\
            "10.97, 11.28, 12.15, 14.61, 23.34",\
            "15.67, 15.98, 16.85, 19.31, 28.05",\
            "34.52, 34.85, 35.74, 38.2, 46.93",\
            "103.8, 104.5, 106.2, 109.5, 118.4" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.041, 3.32, 4.295, 8.361, 26.02",\
            "3.044, 3.318, 4.291, 8.359, 26.01",\
            "3.052, 3.324, 4.297, 8.359, 26.02",\
            "3.08, 3.357, 4.311, 8.38, 26.02",\
            "3.305, 3.492, 4.492, 8.445, 26.02",\
            "7.829, 7.98, 8.44, 11.15, 26.89" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003036, 0.00305, 0.003072, 0.003088, 0.003098",\
            "0.003035, 0.003048, 0.003072, 0.00309, 0.003099",\
            "0.003028, 0.00304, 0.003062, 0.003085, 0.003097",\
            "0.002996, 0.003006, 0.003027, 0.003056, 0.003081",\
            "0.002938, 0.002948, 0.00297, 0.003011, 0.003047",\
            "0.002896, 0.002905, 0.002925, 0.002959, 0.003012" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003721, 0.003736, 0.003768, 0.003802, 0.003816",\
            "0.003719, 0.003733, 0.003766, 0.003802, 0.003816",\
            "0.003712, 0.003727, 0.003758, 0.003797, 0.003812",\
            "0.003694, 0.003707, 0.003734, 0.003769, 0.003795",\
            "0.003653, 0.003658, 0.003681, 0.003717, 0.003756",\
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
            "7.914, 8.078, 8.612, 10.38, 16.87",\
            "9.051, 9.214, 9.748, 11.51, 18",\
            "13.71, 13.87, 14.41, 16.17, 22.66",\
            "32.4, 32.57, 33.1, 34.88, 41.36",\
            "96.33, 96.75, 97.93, 100.7, 107.7" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.643, 2.836, 3.573, 6.619, 19.41",\
            "2.641, 2.839, 3.574, 6.619, 19.41",\
            "2.644, 2.846, 3.581, 6.619, 19.41",\
            "2.662, 2.871, 3.614, 6.644, 19.42",\
            "2.736, 2.986, 3.656, 6.784, 19.45",\
            "7.874, 8.023, 8.502, 10.51, 21.19" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.957, 7.089, 7.504, 8.772, 13.17",\
            "7.271, 7.402, 7.818, 9.086, 13.49",\
            "8.421, 8.553, 8.968, 10.24, 14.64",\
            "13.13, 13.26, 13.68, 14.95, 19.35",\
            "31.99, 32.13, 32.57, 33.84, 38.25",\
            "96.89, 97.28, 98.4, 100.8, 105.9" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.204, 2.34, 2.845, 4.878, 13.63",\
            "2.202, 2.346, 2.841, 4.879, 13.63",\
            "2.209, 2.342, 2.844, 4.885, 13.63",\
            "2.244, 2.372, 2.876, 4.898, 13.63",\
            "2.375, 2.458, 2.951, 4.964, 13.64",\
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
            "0.005787, 0.005804, 0.005846, 0.005913, 0.005959",\
            "0.005774, 0.005791, 0.005832, 0.005898, 0.005952",\
            "0.005736, 0.005749, 0.005784, 0.00584, 0.005896",\
            "0.005628, 0.005642, 0.005672, 0.005748, 0.005815",\
            "0.005533, 0.005543, 0.005568, 0.005624, 0.005688" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.007945, 0.007963, 0.008007, 0.008071, 0.008106",\
            "0.007942, 0.007959, 0.008005, 0.008074, 0.00811",\
            "0.007934, 0.007951, 0.007995, 0.008064, 0.008109",\
            "0.007895, 0.007907, 0.007941, 0.008002, 0.008062",\
            "0.007807, 0.007804, 0.007825, 0.007887, 0.00796",\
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
            "21.14, 21.81, 23.67, 27.58, 34.53",\
            "58.87, 61.46, 68.8, 84.22, 106.2" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.294, 1.511, 2.325, 5.581, 18.61",\
            "1.294, 1.511, 2.325, 5.582, 18.61",\
            "1.298, 1.512, 2.326, 5.581, 18.61",\
            "2.33, 2.459, 3.022, 5.789, 18.61",\
            "9.748, 9.904, 10.33, 11.27, 20.42",\
            "40.25, 40.82, 42.23, 44.42, 46.67" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.6759, 0.7494, 1.023, 2.107, 6.431",\
            "0.9826, 1.057, 1.332, 2.417, 6.742",\
            "2.116, 2.191, 2.467, 3.557, 7.884",\
            "6.422, 6.588, 7.062, 8.225, 12.56",\
            "18.53, 19.21, 21.15, 25.25, 31.25",\
            "46.35, 49.03, 56.74, 73.12, 96.53" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.8851, 1.036, 1.602, 3.864, 12.91",\
            "0.8853, 1.036, 1.602, 3.864, 12.91",\
            "0.9272, 1.067, 1.609, 3.864, 12.91",\
            "2.387, 2.453, 2.734, 4.4, 12.92",\
            "10.35, 10.55, 11.06, 11.88, 16.43",\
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
            "0.006407, 0.006417, 0.006438, 0.00646, 0.006475",\
            "0.006325, 0.00634, 0.006378, 0.00643, 0.006468",\
            "0.006225, 0.006241, 0.006279, 0.006354, 0.006437",\
            "0.006146, 0.006157, 0.006187, 0.006252, 0.006367",\
            "0.006192, 0.00619, 0.006188, 0.006202, 0.006245" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.000884, -0.0008809, -0.0008752, -0.0008693, -0.0008659",\
            "-0.0009269, -0.0009179, -0.0008992, -0.0008793, -0.0008685",\
            "-0.001017, -0.001001, -0.0009637, -0.0009118, -0.0008791",\
            "-0.00113, -0.001115, -0.001073, -0.0009933, -0.0009153",\
            "-0.001209, -0.001199, -0.00117, -0.001103, -0.001003",\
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
            "7.09, 7.596, 9.212, 15.64, 41.32",\
            "21.64, 23.66, 27.58, 34.53, 60.21",\
            "60.82, 68.79, 84.22, 106.2, 135.8" );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.453, 2.322, 5.578, 18.6, 70.7",\
            "1.453, 2.322, 5.579, 18.6, 70.7",\
            "1.458, 2.323, 5.578, 18.61, 70.7",\
            "2.428, 3.019, 5.785, 18.61, 70.71",\
            "9.856, 10.32, 11.26, 20.42, 70.71",\
            "40.67, 42.21, 44.41, 46.67, 79.48" );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.7308, 1.023, 2.107, 6.431, 23.72",\
            "1.038, 1.331, 2.417, 6.742, 24.03",\
            "2.172, 2.467, 3.557, 7.884, 25.17",\
            "6.548, 7.062, 8.224, 12.56, 29.85",\
            "19.04, 21.15, 25.25, 31.26, 48.55",\
            "48.38, 56.73, 73.12, 96.53, 123.4" );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.9969, 1.6, 3.863, 12.91, 49.1",\
            "0.9969, 1.6, 3.862, 12.91, 49.11",\
            "1.029, 1.608, 3.863, 12.91, 49.1",\
            "2.434, 2.732, 4.399, 12.92, 49.11",\
            "10.5, 11.06, 11.87, 16.43, 49.23",\
            "43.49, 45.63, 48.38, 50.44, 65.24" );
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
            "0.001596, 0.001607, 0.00162, 0.001629, 0.001638",\
            "0.001571, 0.001582, 0.001601, 0.001622, 0.001636",\
            "0.001551, 0.001559, 0.001575, 0.001604, 0.00163",\
            "0.00156, 0.001559, 0.001562, 0.001573, 0.00162" );
        }
        fall_power (energy_6x5) {
          index_1 ("0.2, 0.8, 3, 12, 48, 192");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0002339, -0.0002321, -0.0002306, -0.0002301, -0.00023",\
            "-0.0002435, -0.0002382, -0.0002328, -0.0002307, -0.0002301",\
            "-0.0002648, -0.0002545, -0.0002409, -0.0002331, -0.0002309",\
            "-0.000293, -0.0002816, -0.0002618, -0.0002414, -0.0002333",\
            "-0.0003139, -0.0003059, -0.000289, -0.0002632, -0.0002417",\
            "-0.0003002, -0.0003011, -0.0002985, -0.0002856, -0.0002619" );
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
