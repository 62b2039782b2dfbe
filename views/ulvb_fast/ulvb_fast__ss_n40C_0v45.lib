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
      rise_capacitance : 0.006087;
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
            "38.42, 40.53, 46.58, 62.08, 100.3",\
            "43.39, 45.44, 51.33, 66.3, 102.3",\
            "66.81, 68.81, 74.54, 89.08, 123.3",\
            "162.7, 164.6, 170.1, 184, 215.8",\
            "505.1, 509.2, 519.5, 541.4, 582.8" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "16.41, 18.75, 26.06, 46.72, 126.2",\
            "16.04, 18.3, 25.34, 45.05, 118.9",\
            "15.61, 17.77, 24.52, 43.2, 110.7",\
            "15.38, 17.45, 24.01, 41.72, 104",\
            "15.4, 17.32, 23.46, 39.98, 94.55",\
            "40.15, 42, 47.11, 63.19, 107.4" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "148.7, 157.7, 186.6, 267.4, 511.7",\
            "150.1, 159.1, 188.1, 268.9, 512.9",\
            "155.4, 164.4, 193.4, 274.1, 517.8",\
            "177.2, 186.2, 215.1, 295.8, 538.9",\
            "264.9, 273.7, 302.6, 383.4, 625.9",\
            "618, 627, 656.2, 737.2, 977.7" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "52.05, 67.3, 108.5, 225.7, 687.4",\
            "52.07, 67.28, 108.6, 225.7, 687",\
            "52.1, 67.33, 108.6, 225.5, 686",\
            "52.18, 67.3, 108.5, 225.5, 684.9",\
            "52.55, 67.68, 108.7, 225.7, 683.5",\
            "56.36, 69.35, 111.6, 225.6, 679.4" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004819, 0.004829, 0.004849, 0.004866, 0.004878",\
            "0.004825, 0.004835, 0.004859, 0.004876, 0.004888",\
            "0.004838, 0.00485, 0.004873, 0.004893, 0.004902",\
            "0.004835, 0.004842, 0.004866, 0.004888, 0.004903",\
            "0.004809, 0.004808, 0.004832, 0.004855, 0.004897",\
            "0.004848, 0.004843, 0.004836, 0.004839, 0.004872" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008433, 0.008451, 0.008488, 0.008532, 0.008544",\
            "0.008431, 0.008452, 0.00849, 0.008529, 0.008547",\
            "0.008426, 0.008444, 0.008484, 0.008528, 0.008543",\
            "0.008414, 0.008431, 0.008469, 0.008508, 0.008531",\
            "0.008379, 0.008394, 0.008425, 0.008462, 0.008495",\
            "0.008317, 0.00833, 0.008354, 0.008394, 0.00844" );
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
            "47.09, 49.66, 57.53, 80.39, 152.6",\
            "47.13, 49.59, 57.1, 78.62, 144.1",\
            "52.17, 54.56, 61.86, 82.7, 144.6",\
            "75.95, 78.3, 85.45, 105.9, 166.2",\
            "172.5, 174.9, 181.9, 201.9, 260.5",\
            "533.6, 537.4, 547.6, 572.6, 634.2" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "20.63, 23.91, 34.99, 73.83, 236.4",\
            "19.7, 22.75, 33.02, 68.06, 212.7",\
            "19.2, 22.17, 32.03, 65.07, 199.7",\
            "19.11, 21.93, 31.74, 63.74, 193.1",\
            "19.21, 22.24, 31.51, 62.82, 187.1",\
            "37.61, 39.8, 48.11, 76.6, 191.5" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "62.28, 64.21, 69.67, 83.8, 116.2",\
            "62.8, 64.71, 70.07, 83.94, 115.4",\
            "67.41, 69.27, 74.54, 88.19, 119",\
            "88.66, 90.5, 95.7, 109.2, 139.4",\
            "176.2, 178, 183.2, 196.5, 226.5",\
            "493.1, 496.4, 504.7, 523.3, 563.6" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "21.29, 23.09, 29.24, 47.68, 94.44",\
            "21.09, 22.83, 28.76, 46.61, 91.54",\
            "20.89, 22.62, 28.4, 45.76, 89.23",\
            "20.99, 22.52, 28.3, 45.24, 87.54",\
            "21.31, 23.54, 28.37, 45.21, 86.78",\
            "47.39, 47.96, 51.98, 68.18, 114.8" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006228, 0.006234, 0.006246, 0.006242, 0.006237",\
            "0.006247, 0.006255, 0.006266, 0.006263, 0.006252",\
            "0.006241, 0.006254, 0.006274, 0.006285, 0.006266",\
            "0.006238, 0.006243, 0.006258, 0.006284, 0.00628",\
            "0.006208, 0.006211, 0.006223, 0.006239, 0.006274",\
            "0.00616, 0.006162, 0.006167, 0.006171, 0.006246" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.0102, 0.01022, 0.01025, 0.01027, 0.01026",\
            "0.0102, 0.01021, 0.01024, 0.01028, 0.01026",\
            "0.0102, 0.0102, 0.01023, 0.01027, 0.01027",\
            "0.01018, 0.01019, 0.01021, 0.01026, 0.01028",\
            "0.01017, 0.01017, 0.01018, 0.0102, 0.01024",\
            "0.01029, 0.01027, 0.01022, 0.01019, 0.01018" );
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
            "22.06, 23.75, 29.62, 52.46, 143.4",\
            "23.68, 25.36, 31.24, 54.09, 145.1",\
            "29.61, 31.29, 37.16, 60.01, 151",\
            "53.84, 55.51, 61.37, 84.21, 175.2",\
            "150.2, 151.9, 157.7, 180.5, 271.5",\
            "466.9, 471.2, 481, 505.4, 595.1" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.686, 12.59, 24, 71.16, 261.2",\
            "9.687, 12.59, 24, 71.17, 261.2",\
            "9.7, 12.6, 24, 71.17, 261.2",\
            "9.757, 12.65, 24.07, 71.21, 261.2",\
            "11.03, 14.25, 24.53, 71.45, 261.2",\
            "34.98, 36.77, 43.39, 80.7, 263.6" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "51.47, 53.36, 57.84, 68.04, 100.1",\
            "52.96, 54.84, 59.32, 69.52, 101.5",\
            "58.4, 60.29, 64.77, 74.97, 107",\
            "80.78, 82.68, 87.15, 97.37, 129.4",\
            "171, 172.9, 177.4, 187.8, 219.7",\
            "494.8, 499.4, 509.3, 525.7, 560" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "15.19, 16.42, 20.03, 33.58, 93.82",\
            "15.18, 16.41, 20.01, 33.59, 93.8",\
            "15.26, 16.44, 20.01, 33.57, 93.84",\
            "15.26, 16.52, 20.18, 33.69, 93.81",\
            "16.92, 17.34, 20.43, 34.07, 93.91",\
            "41.08, 42.02, 44.14, 51.81, 102" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002302, 0.002319, 0.002345, 0.002367, 0.002378",\
            "0.002301, 0.002318, 0.002344, 0.00237, 0.002378",\
            "0.002296, 0.002311, 0.002337, 0.002363, 0.002379",\
            "0.002278, 0.002289, 0.002311, 0.002337, 0.002362",\
            "0.002233, 0.002241, 0.002264, 0.002305, 0.002336",\
            "0.002191, 0.002201, 0.002221, 0.002251, 0.002315" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002782, 0.002798, 0.002826, 0.002851, 0.002859",\
            "0.002782, 0.002797, 0.002826, 0.002852, 0.002859",\
            "0.002777, 0.002792, 0.00282, 0.002849, 0.002857",\
            "0.002766, 0.002778, 0.002803, 0.002831, 0.002847",\
            "0.002733, 0.002741, 0.002761, 0.002791, 0.00282",\
            "0.002694, 0.002703, 0.002722, 0.002751, 0.002782" );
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
            "23.19, 24.06, 27.09, 38.61, 84.15",\
            "29.11, 29.98, 33, 44.52, 90.07",\
            "53.34, 54.2, 57.22, 68.71, 114.3",\
            "149.6, 150.5, 153.5, 165, 210.5",\
            "464.9, 467.4, 473.8, 488.7, 533.9" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.247, 10.67, 16.25, 39.55, 134.4",\
            "9.246, 10.67, 16.26, 39.55, 134.4",\
            "9.271, 10.69, 16.28, 39.56, 134.4",\
            "9.31, 10.81, 16.37, 39.57, 134.4",\
            "10.6, 11.8, 17.23, 39.96, 134.5",\
            "34.74, 35.6, 38.96, 54.47, 139.2" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "35.44, 36.18, 38.27, 43.59, 59.86",\
            "36.93, 37.67, 39.76, 45.08, 61.35",\
            "42.38, 43.13, 45.22, 50.54, 66.81",\
            "64.81, 65.55, 67.65, 72.99, 89.27",\
            "155.2, 155.9, 158.1, 163.6, 179.8",\
            "451.5, 454.1, 460.9, 473.6, 495.2" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "10.28, 10.83, 12.67, 19.56, 49.37",\
            "10.28, 10.85, 12.67, 19.55, 49.37",\
            "10.31, 10.85, 12.68, 19.55, 49.38",\
            "10.55, 11.08, 12.81, 19.63, 49.43",\
            "11.81, 11.88, 13.79, 19.92, 49.76",\
            "40.03, 40.51, 41.79, 45.28, 65.75" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004359, 0.004378, 0.004421, 0.004478, 0.004507",\
            "0.004357, 0.004375, 0.004417, 0.004476, 0.004512",\
            "0.004346, 0.004366, 0.004404, 0.00446, 0.004501",\
            "0.004302, 0.004319, 0.004349, 0.0044, 0.004451",\
            "0.004213, 0.004228, 0.00426, 0.004323, 0.004391",\
            "0.004132, 0.004142, 0.00417, 0.004222, 0.004294" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005716, 0.005734, 0.005776, 0.005828, 0.00585",\
            "0.005711, 0.00573, 0.005773, 0.005828, 0.00585",\
            "0.005703, 0.005721, 0.005764, 0.00582, 0.005847",\
            "0.005665, 0.005682, 0.005714, 0.005764, 0.005815",\
            "0.005573, 0.005586, 0.00563, 0.00568, 0.005744",\
            "0.005516, 0.005526, 0.005555, 0.005602, 0.005662" );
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
            "32.75, 34.08, 37.64, 49.05, 94.59",\
            "94.2, 98.98, 111.7, 137, 184.6",\
            "249.6, 266.9, 312.6, 401.9, 530" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.442, 8.028, 13.97, 37.73, 132.8",\
            "6.443, 8.028, 13.97, 37.73, 132.8",\
            "6.576, 8.088, 13.97, 37.73, 132.8",\
            "13.46, 14.31, 18.35, 38.97, 132.8",\
            "52.59, 54.34, 58.84, 68.96, 142.2",\
            "206, 211.2, 223.8, 246.1, 279.9" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.982, 2.249, 3.233, 7.132, 22.68",\
            "3.587, 3.856, 4.845, 8.749, 24.3",\
            "9.504, 9.772, 10.76, 14.68, 30.24",\
            "30.64, 31.59, 34.07, 38.94, 54.51",\
            "93.17, 97.12, 107.4, 126.5, 151.6",\
            "256.9, 272.9, 314.5, 391.9, 492.6" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.13, 2.655, 4.623, 12.49, 43.99",\
            "2.131, 2.656, 4.623, 12.5, 43.98",\
            "2.601, 3.047, 4.797, 12.5, 44",\
            "9.411, 9.783, 10.65, 15.49, 44.16",\
            "41.04, 42.17, 44.81, 48.26, 61.21",\
            "175, 178.9, 187, 197, 203.9" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004613, 0.004619, 0.004631, 0.004641, 0.004647",\
            "0.004558, 0.004574, 0.004601, 0.004627, 0.004645",\
            "0.00449, 0.004505, 0.004547, 0.004602, 0.004642",\
            "0.004414, 0.00443, 0.004467, 0.004535, 0.00461",\
            "0.004352, 0.004365, 0.004391, 0.004456, 0.004542",\
            "0.004367, 0.004367, 0.004373, 0.004399, 0.004481" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0007531, -0.0007493, -0.0007429, -0.0007384, -0.0007371",\
            "-0.0007879, -0.0007776, -0.0007594, -0.0007428, -0.0007376",\
            "-0.0008571, -0.0008408, -0.0008058, -0.0007646, -0.0007443",\
            "-0.0009343, -0.0009196, -0.0008828, -0.000819, -0.000764",\
            "-0.000995, -0.0009833, -0.0009532, -0.0008963, -0.0008246",\
            "-0.001002, -0.0009992, -0.0009883, -0.0009563, -0.0008984" );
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
      fall_capacitance : 0.005318;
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
            "6.583, 9.691, 21.12, 66.62, 248.5",\
            "12.01, 15.12, 26.58, 72.1, 254",\
            "33.71, 37.61, 49.01, 94.55, 276.5",\
            "97.69, 111.6, 136.9, 184.6, 366.4",\
            "262.4, 312.2, 401.7, 529.9, 726.7" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7.594, 13.93, 37.69, 132.7, 512.9",\
            "7.594, 13.93, 37.69, 132.7, 512.9",\
            "7.674, 13.93, 37.69, 132.7, 512.9",\
            "14.11, 18.36, 38.95, 132.7, 513",\
            "54.04, 58.94, 69, 142.2, 513.1",\
            "210.2, 224, 246.3, 279.9, 556.3" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.169, 3.22, 7.117, 22.67, 84.86",\
            "3.776, 4.832, 8.734, 24.29, 86.48",\
            "9.693, 10.75, 14.66, 30.22, 92.42",\
            "31.33, 34.05, 38.93, 54.5, 116.7",\
            "96.06, 107.3, 126.4, 151.6, 213.8",\
            "268.7, 314.2, 391.7, 492.5, 602.4" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.512, 4.612, 12.48, 43.97, 169.9",\
            "2.512, 4.612, 12.48, 43.97, 169.9",\
            "2.923, 4.792, 12.49, 43.98, 169.9",\
            "9.737, 10.68, 15.49, 44.14, 169.9",\
            "42.05, 44.92, 48.33, 61.23, 171",\
            "178.3, 187.3, 197.2, 204, 244.9" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001157, 0.00116, 0.001162, 0.001164, 0.001171",\
            "0.001146, 0.001153, 0.00116, 0.001164, 0.001171",\
            "0.001129, 0.00114, 0.001153, 0.001163, 0.001172",\
            "0.00111, 0.001121, 0.001137, 0.001155, 0.001169",\
            "0.001093, 0.001101, 0.001117, 0.001139, 0.001163",\
            "0.001095, 0.001097, 0.001103, 0.001124, 0.001158" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0001986, -0.0001972, -0.0001964, -0.0001961, -0.000196",\
            "-0.000205, -0.0001995, -0.0001962, -0.000195, -0.0001946",\
            "-0.0002222, -0.0002126, -0.0002024, -0.000198, -0.0001967",\
            "-0.0002413, -0.0002316, -0.0002155, -0.0002027, -0.0001979",\
            "-0.0002568, -0.0002488, -0.0002349, -0.0002161, -0.0002023",\
            "-0.0002605, -0.0002577, -0.00025, -0.0002359, -0.0002174" );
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
