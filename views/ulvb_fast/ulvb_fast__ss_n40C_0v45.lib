library (ulvb_fast__ss_n40C_0v45) {
  /* ulvbootlabs, characterized by ngspice on the Magic C-only extraction (src/ulvbootlabs/characterize.py)
     and checked against an independent bench (src/ulvbootlabs/libcheck, reports/liberty-check.md).
     Input history: a bootstrapped driver's next edge depends on how long its input held the level before it, so
     each timing and power entry is the larger of two histories, every input level held 1000 s and every
     level held 1 s, and covers an input that holds each level for any time between the two (1000 s is
     the static check's hold). Shorter holds are not covered: a driver's precharge is then cut short. An edge
     after a hold in that range can be faster than its entry (reports/liberty-check.md gives how much at the
     points the bench measures); a min-delay check through a driver should allow for it.
     The input is high from the DC point for 1 s, falls (preamble), is low 1000 s, rises, high
     1000 s, falls, low 1 s, rises, high 1 s, falls (the four measured edges), each a linear
     ramp of slew / 0.8; each measured edge is read over the 1 s window after its start.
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
  nom_temperature : -40;
  nom_voltage : 0.45;
  operating_conditions (ss_n40C_0v45) {
    process : 1;
    temperature : -40;
    voltage : 0.45;
  }
  default_operating_conditions : ss_n40C_0v45;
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
  default_max_transition : 960;
  lu_table_template (delay_6x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 4, 15, 60, 240, 960");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  power_lut_template (energy_6x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 4, 15, 60, 240, 960");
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
    cell_leakage_power : 0.000563;
    leakage_power () {
      when : "!A";
      value : 0.0005655;
    }
    leakage_power () {
      when : "A";
      value : 0.0005605;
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
      capacitance : 0.006079;
      rise_capacitance : 0.006088;
      fall_capacitance : 0.00607;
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
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "37.59, 39.75, 45.95, 61.92, 102.2",\
            "38.42, 40.53, 46.59, 62.09, 100.4",\
            "43.39, 45.44, 51.32, 66.29, 102.3",\
            "66.77, 68.76, 74.49, 89.01, 123.2",\
            "162.5, 164.5, 170, 183.9, 215.7",\
            "505.1, 509.2, 519.5, 541.4, 582.8" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "16.41, 18.74, 26.07, 46.73, 126.2",\
            "16.04, 18.29, 25.34, 45.07, 119",\
            "15.61, 17.76, 24.51, 43.18, 110.6",\
            "15.2, 17.29, 23.79, 41.59, 103.8",\
            "14.94, 16.91, 23.01, 39.51, 94.24",\
            "39.97, 41.56, 46.73, 63.11, 105.2" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "148.7, 157.7, 186.6, 267.4, 511.6",\
            "150.1, 159.1, 188.1, 268.9, 512.9",\
            "155.4, 164.4, 193.4, 274.1, 517.7",\
            "177.3, 186.2, 215, 295.8, 539.3",\
            "265, 273.8, 302.7, 383.2, 624.8",\
            "618, 626.9, 656.4, 736.9, 976.9" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "52.05, 67.31, 108.6, 225.7, 687",\
            "52.1, 67.33, 108.5, 225.7, 686.8",\
            "52.08, 67.3, 108.5, 225.6, 685.9",\
            "52.18, 67.39, 108.6, 225.6, 685.6",\
            "51.99, 67.19, 108.3, 225, 681",\
            "54.26, 68.94, 109.2, 224.9, 676.9" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004819, 0.004829, 0.00485, 0.004867, 0.004878",\
            "0.004828, 0.004839, 0.004861, 0.004878, 0.00489",\
            "0.004837, 0.004849, 0.004873, 0.004891, 0.004902",\
            "0.004837, 0.004848, 0.004867, 0.004891, 0.004914",\
            "0.004807, 0.004814, 0.004829, 0.004856, 0.004876",\
            "0.004846, 0.004841, 0.004833, 0.00484, 0.004858" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008437, 0.008455, 0.008493, 0.008531, 0.008548",\
            "0.008435, 0.008452, 0.008491, 0.008533, 0.00855",\
            "0.008428, 0.008447, 0.008486, 0.008529, 0.008548",\
            "0.008415, 0.008431, 0.008468, 0.008511, 0.008534",\
            "0.00838, 0.008395, 0.008424, 0.008463, 0.008493",\
            "0.008314, 0.008325, 0.008353, 0.008393, 0.008435" );
        }
      }
    }
  }
  cell (ulvb_fast__boot_ee) {
    area : 136.0680;
    cell_footprint : "boot_ee";
    cell_leakage_power : 0.0008591;
    leakage_power () {
      when : "!A";
      value : 0.0006667;
    }
    leakage_power () {
      when : "A";
      value : 0.001052;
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
      capacitance : 0.0118;
      rise_capacitance : 0.01217;
      fall_capacitance : 0.01143;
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
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "47.09, 49.66, 57.52, 80.39, 152.6",\
            "47.15, 49.61, 57.12, 78.67, 144.2",\
            "52.18, 54.58, 61.88, 82.73, 144.7",\
            "75.86, 78.21, 85.33, 105.7, 165.7",\
            "172.5, 174.8, 181.8, 201.8, 260.3",\
            "533.6, 537.4, 547.5, 572.6, 633.7" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "20.63, 23.92, 34.99, 73.82, 236.4",\
            "19.69, 22.77, 33.06, 68.13, 213",\
            "19.22, 22.18, 32.05, 65.12, 200",\
            "18.84, 21.77, 31.5, 63.43, 191.8",\
            "18.8, 21.69, 31.24, 62.36, 186.5",\
            "37.41, 39.68, 47.88, 76.26, 190.6" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "62.28, 64.21, 69.66, 83.79, 116.1",\
            "62.81, 64.71, 70.07, 83.95, 115.4",\
            "67.44, 69.31, 74.58, 88.24, 119.1",\
            "88.62, 90.45, 95.64, 109, 138.9",\
            "176.1, 177.9, 183.1, 196.4, 226.1",\
            "493.1, 496.4, 504.7, 523.3, 563.5" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "21.29, 23.09, 29.2, 47.66, 94.4",\
            "21.07, 22.84, 28.75, 46.6, 91.55",\
            "20.92, 22.69, 28.48, 45.82, 89.42",\
            "20.7, 22.36, 27.99, 44.79, 86.51",\
            "20.76, 22.42, 28.01, 44.62, 85.64",\
            "46.95, 47.82, 51.57, 67.99, 114.1" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006224, 0.006233, 0.006239, 0.006237, 0.00623",\
            "0.006243, 0.006251, 0.006267, 0.006262, 0.006253",\
            "0.00625, 0.006257, 0.006281, 0.006287, 0.006271",\
            "0.006241, 0.006251, 0.006265, 0.006291, 0.006288",\
            "0.006201, 0.006207, 0.006221, 0.006232, 0.006255",\
            "0.006164, 0.006163, 0.006174, 0.00618, 0.006197" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.0102, 0.01022, 0.01025, 0.01028, 0.01026",\
            "0.0102, 0.01021, 0.01024, 0.01028, 0.01026",\
            "0.01019, 0.0102, 0.01023, 0.01027, 0.01027",\
            "0.01019, 0.01019, 0.01022, 0.01026, 0.01028",\
            "0.01017, 0.01017, 0.01018, 0.0102, 0.01024",\
            "0.01029, 0.01027, 0.01023, 0.01018, 0.01019" );
        }
      }
    }
  }
  cell (ulvb_fast__buf_8) {
    area : 18.7680;
    cell_footprint : "buf";
    cell_leakage_power : 0.0004516;
    leakage_power () {
      when : "!A";
      value : 0.0004247;
    }
    leakage_power () {
      when : "A";
      value : 0.0004785;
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
      capacitance : 0.00279;
      rise_capacitance : 0.002799;
      fall_capacitance : 0.00278;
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
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "22.06, 23.74, 29.62, 52.46, 143.4",\
            "23.68, 25.36, 31.23, 54.09, 145",\
            "29.6, 31.28, 37.15, 60, 151",\
            "53.83, 55.5, 61.35, 84.21, 175.2",\
            "150.2, 151.8, 157.7, 180.5, 271.5",\
            "467, 471.2, 481, 505.3, 595" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.686, 12.59, 24, 71.16, 261.2",\
            "9.685, 12.59, 24, 71.17, 261.2",\
            "9.693, 12.6, 24, 71.17, 261.2",\
            "9.707, 12.61, 24.01, 71.19, 261.2",\
            "10.76, 13.39, 24.34, 71.18, 261.2",\
            "34.87, 36.57, 43.25, 80.63, 262.8" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "51.47, 53.36, 57.84, 68.04, 100.1",\
            "52.96, 54.84, 59.32, 69.52, 101.5",\
            "58.4, 60.29, 64.77, 74.97, 107",\
            "80.8, 82.69, 87.16, 97.37, 129.4",\
            "171, 172.9, 177.4, 187.6, 219.7",\
            "494.8, 499.5, 509.4, 525.7, 560" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "15.2, 16.43, 20.02, 33.57, 93.81",\
            "15.19, 16.45, 20.01, 33.59, 93.81",\
            "15.21, 16.42, 20, 33.57, 93.81",\
            "15.17, 16.42, 20.02, 33.55, 93.82",\
            "15.35, 16.6, 20.14, 33.59, 93.8",\
            "40.82, 41.77, 43.94, 51.73, 101.7" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002302, 0.002318, 0.002344, 0.002366, 0.002375",\
            "0.002301, 0.002317, 0.002344, 0.002369, 0.002379",\
            "0.002297, 0.002312, 0.002337, 0.002363, 0.002379",\
            "0.002277, 0.002288, 0.002309, 0.002336, 0.002363",\
            "0.002231, 0.002242, 0.002263, 0.002291, 0.002324",\
            "0.002192, 0.002201, 0.002221, 0.002249, 0.00228" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002784, 0.002799, 0.002828, 0.002852, 0.002861",\
            "0.002781, 0.002796, 0.002825, 0.002851, 0.002858",\
            "0.002775, 0.002791, 0.00282, 0.002848, 0.002856",\
            "0.002761, 0.002774, 0.002798, 0.002826, 0.002843",\
            "0.002731, 0.002742, 0.002762, 0.00279, 0.002816",\
            "0.002695, 0.002704, 0.002724, 0.002752, 0.002782" );
        }
      }
    }
  }
  cell (ulvb_fast__clkbuf_16) {
    area : 32.8440;
    cell_footprint : "clkbuf";
    cell_leakage_power : 0.0009301;
    leakage_power () {
      when : "!A";
      value : 0.0008306;
    }
    leakage_power () {
      when : "A";
      value : 0.00103;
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
      capacitance : 0.007097;
      rise_capacitance : 0.007104;
      fall_capacitance : 0.007091;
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
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "21.58, 22.44, 25.47, 36.99, 82.52",\
            "23.19, 24.05, 27.08, 38.61, 84.14",\
            "29.11, 29.97, 32.99, 44.51, 90.06",\
            "53.32, 54.18, 57.2, 68.7, 114.3",\
            "149.6, 150.5, 153.5, 164.9, 210.5",\
            "465, 467.4, 473.8, 488.6, 533.9" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.252, 10.67, 16.25, 39.55, 134.4",\
            "9.246, 10.67, 16.26, 39.55, 134.4",\
            "9.255, 10.7, 16.27, 39.55, 134.5",\
            "9.26, 10.69, 16.27, 39.55, 134.4",\
            "10.4, 11.67, 16.87, 39.69, 134.4",\
            "34.63, 35.5, 38.69, 54.3, 139" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "35.44, 36.18, 38.27, 43.59, 59.86",\
            "36.93, 37.67, 39.76, 45.08, 61.35",\
            "42.39, 43.13, 45.22, 50.55, 66.82",\
            "64.82, 65.56, 67.65, 72.98, 89.26",\
            "155.2, 155.9, 158.1, 163.4, 179.7",\
            "451.5, 454.1, 460.9, 473.6, 495.2" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "10.27, 10.84, 12.67, 19.57, 49.37",\
            "10.28, 10.87, 12.67, 19.55, 49.38",\
            "10.34, 10.85, 12.68, 19.56, 49.37",\
            "10.29, 10.86, 12.7, 19.56, 49.41",\
            "10.89, 11.38, 13.08, 19.72, 49.39",\
            "39.66, 40.21, 41.64, 45.15, 65.64" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004359, 0.004376, 0.004419, 0.004475, 0.004503",\
            "0.004356, 0.004377, 0.004421, 0.004479, 0.004513",\
            "0.004346, 0.004365, 0.004404, 0.00446, 0.004502",\
            "0.004303, 0.004317, 0.004348, 0.004396, 0.004453",\
            "0.004207, 0.004221, 0.004252, 0.004303, 0.004358",\
            "0.004134, 0.004145, 0.004173, 0.004222, 0.004282" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005715, 0.005734, 0.005775, 0.005827, 0.005849",\
            "0.005712, 0.005731, 0.005774, 0.005829, 0.005852",\
            "0.005703, 0.005721, 0.005762, 0.005818, 0.005847",\
            "0.00567, 0.005684, 0.005716, 0.005765, 0.005806",\
            "0.005584, 0.005597, 0.005628, 0.00568, 0.005735",\
            "0.005515, 0.005527, 0.005556, 0.005603, 0.005662" );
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
    cell_leakage_power : 0.000662;
    leakage_power () {
      when : "!A";
      value : 0.0007377;
    }
    leakage_power () {
      when : "A";
      value : 0.0005863;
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
      capacitance : 0.02129;
      rise_capacitance : 0.02152;
      fall_capacitance : 0.02106;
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
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "4.586, 5.374, 8.268, 19.68, 65.17",\
            "6.023, 6.817, 9.729, 21.17, 66.66",\
            "11.45, 12.24, 15.15, 26.62, 72.14",\
            "32.75, 34.08, 37.64, 49.04, 94.58",\
            "94.2, 98.98, 111.7, 137, 184.6",\
            "249.7, 266.9, 312.6, 401.9, 530" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.443, 8.027, 13.97, 37.73, 132.8",\
            "6.444, 8.027, 13.97, 37.73, 132.8",\
            "6.563, 8.086, 13.97, 37.73, 132.8",\
            "13.46, 14.29, 18.34, 38.96, 132.8",\
            "52.6, 54.33, 58.84, 68.92, 142",\
            "206, 211.2, 223.8, 246.1, 279.5" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.982, 2.249, 3.233, 7.132, 22.68",\
            "3.587, 3.856, 4.845, 8.748, 24.3",\
            "9.504, 9.772, 10.76, 14.67, 30.24",\
            "30.63, 31.59, 34.07, 38.94, 54.51",\
            "93.16, 97.12, 107.4, 126.5, 151.6",\
            "256.9, 272.9, 314.5, 391.8, 492.5" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.13, 2.655, 4.623, 12.49, 43.99",\
            "2.13, 2.654, 4.622, 12.5, 43.98",\
            "2.594, 3.03, 4.793, 12.49, 43.99",\
            "9.408, 9.782, 10.65, 15.47, 44.1",\
            "41.02, 42.17, 44.79, 48.26, 60.79",\
            "175, 178.8, 186.9, 197, 203.9" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004614, 0.004619, 0.004632, 0.004641, 0.004647",\
            "0.004558, 0.004575, 0.004603, 0.004632, 0.004644",\
            "0.004482, 0.0045, 0.004539, 0.004595, 0.004632",\
            "0.00441, 0.004428, 0.004463, 0.004526, 0.004601",\
            "0.004349, 0.004363, 0.004392, 0.004447, 0.004519",\
            "0.004362, 0.004364, 0.004371, 0.004395, 0.00445" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0007529, -0.0007492, -0.0007431, -0.0007384, -0.0007371",\
            "-0.0007893, -0.0007787, -0.0007604, -0.0007448, -0.0007387",\
            "-0.0008574, -0.000841, -0.0008054, -0.000766, -0.000745",\
            "-0.0009358, -0.0009207, -0.0008835, -0.0008213, -0.0007689",\
            "-0.0009978, -0.0009862, -0.0009558, -0.0008993, -0.0008253",\
            "-0.001003, -0.001, -0.0009894, -0.000957, -0.0008992" );
        }
      }
    }
  }
  cell (ulvb_fast__inv_4) {
    area : 11.7300;
    cell_footprint : "inv";
    cell_leakage_power : 0.000185;
    leakage_power () {
      when : "!A";
      value : 0.0002037;
    }
    leakage_power () {
      when : "A";
      value : 0.0001663;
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
      capacitance : 0.005335;
      rise_capacitance : 0.005353;
      fall_capacitance : 0.005317;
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
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5.14, 8.229, 19.64, 65.13, 247",\
            "6.583, 9.69, 21.12, 66.62, 248.5",\
            "12.01, 15.12, 26.58, 72.1, 254",\
            "33.71, 37.61, 49, 94.54, 276.5",\
            "97.7, 111.6, 136.9, 184.5, 366.4",\
            "262.4, 312.2, 401.7, 529.9, 726.7" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7.594, 13.93, 37.7, 132.7, 512.9",\
            "7.593, 13.93, 37.69, 132.7, 512.9",\
            "7.672, 13.93, 37.69, 132.7, 512.9",\
            "14.1, 18.35, 38.94, 132.7, 513",\
            "54.05, 58.94, 68.97, 142, 513",\
            "210.2, 224.1, 246.3, 279.6, 555.8" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.169, 3.219, 7.117, 22.67, 84.86",\
            "3.776, 4.831, 8.733, 24.29, 86.48",\
            "9.692, 10.75, 14.66, 30.22, 92.42",\
            "31.33, 34.04, 38.92, 54.49, 116.7",\
            "96.05, 107.3, 126.4, 151.6, 213.8",\
            "268.7, 314.2, 391.7, 492.5, 602.3" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.512, 4.611, 12.48, 43.97, 169.9",\
            "2.511, 4.61, 12.48, 43.97, 169.9",\
            "2.918, 4.787, 12.48, 43.97, 169.9",\
            "9.735, 10.68, 15.48, 44.09, 169.9",\
            "42.04, 44.9, 48.33, 60.81, 170.9",\
            "178.3, 187.2, 197.2, 204, 243.4" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001157, 0.00116, 0.001163, 0.001164, 0.001171",\
            "0.001145, 0.001153, 0.00116, 0.001163, 0.001171",\
            "0.001127, 0.001137, 0.001151, 0.00116, 0.00117",\
            "0.001109, 0.001119, 0.001134, 0.001153, 0.00117",\
            "0.001093, 0.001101, 0.001115, 0.001132, 0.00116",\
            "0.001094, 0.001096, 0.001102, 0.001115, 0.001132" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0001982, -0.0001967, -0.0001957, -0.0001954, -0.0001953",\
            "-0.0002061, -0.0002012, -0.0001974, -0.0001959, -0.0001955",\
            "-0.0002219, -0.0002126, -0.000203, -0.0001978, -0.0001962",\
            "-0.0002419, -0.000232, -0.0002168, -0.000204, -0.0001983",\
            "-0.0002577, -0.0002496, -0.0002357, -0.0002177, -0.0002039",\
            "-0.0002605, -0.0002577, -0.0002499, -0.0002358, -0.0002177" );
        }
      }
    }
  }
  cell (ulvb_fast__tie_hi) {
    area : 9.3840;
    cell_footprint : "tie_hi";
    cell_leakage_power : 4.684e-06;
    leakage_power () {
      value : 4.684e-06;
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
    cell_leakage_power : 4.586e-06;
    leakage_power () {
      value : 4.586e-06;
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
