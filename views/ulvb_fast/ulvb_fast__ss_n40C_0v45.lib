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
      capacitance : 0.006078;
      rise_capacitance : 0.006087;
      fall_capacitance : 0.006069;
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
            "38.42, 40.53, 46.58, 62.09, 100.4",\
            "43.37, 45.43, 51.3, 66.26, 102.2",\
            "66.79, 68.79, 74.51, 89.04, 123.3",\
            "162.6, 164.5, 170, 183.9, 215.7",\
            "505.1, 509.2, 519.5, 541.4, 582.8" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "16.41, 18.76, 26.05, 46.73, 126.2",\
            "16.04, 18.31, 25.34, 45.06, 119",\
            "15.59, 17.75, 24.5, 43.14, 110.5",\
            "15.22, 17.31, 23.81, 41.6, 103.9",\
            "15.02, 16.93, 23.04, 39.56, 94.35",\
            "40.15, 42, 47.11, 63.19, 105.4" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "148.7, 157.7, 186.6, 267.4, 511.7",\
            "150.1, 159.2, 188.1, 268.9, 512.9",\
            "155.5, 164.4, 193.4, 274.1, 517.7",\
            "177.3, 186.2, 215.1, 295.8, 539.1",\
            "264.9, 273.8, 302.8, 383.3, 624.2",\
            "617.9, 626.8, 656.2, 736.9, 977.6" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "52.06, 67.32, 108.6, 225.7, 687.4",\
            "52.08, 67.29, 108.5, 225.7, 686.8",\
            "52.06, 67.33, 108.5, 225.5, 685.7",\
            "52.2, 67.34, 108.6, 225.5, 685.2",\
            "52, 67.2, 108.3, 224.9, 679.4",\
            "54.56, 69.06, 109.3, 225.1, 678.7" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00482, 0.004832, 0.004852, 0.004867, 0.004879",\
            "0.00483, 0.004839, 0.004862, 0.004879, 0.004891",\
            "0.00484, 0.004852, 0.004874, 0.004893, 0.004901",\
            "0.004837, 0.004847, 0.004867, 0.004888, 0.004912",\
            "0.00481, 0.004816, 0.004829, 0.004855, 0.004878",\
            "0.004844, 0.004839, 0.004834, 0.004837, 0.004856" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008432, 0.00845, 0.008488, 0.008527, 0.008541",\
            "0.008432, 0.008452, 0.008491, 0.008532, 0.008548",\
            "0.008427, 0.008447, 0.008483, 0.008528, 0.008547",\
            "0.008414, 0.008433, 0.008467, 0.008508, 0.008532",\
            "0.008379, 0.008393, 0.008423, 0.00846, 0.008492",\
            "0.008312, 0.008325, 0.008351, 0.008394, 0.008434" );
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
            "47.08, 49.65, 57.52, 80.37, 152.5",\
            "47.15, 49.61, 57.12, 78.66, 144.2",\
            "52.16, 54.56, 61.85, 82.69, 144.6",\
            "75.88, 78.22, 85.35, 105.8, 165.7",\
            "172.5, 174.8, 181.8, 201.8, 260.4",\
            "533.6, 537.4, 547.6, 572.6, 633.9" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "20.63, 23.92, 34.98, 73.8, 236.3",\
            "19.69, 22.77, 33.05, 68.11, 213",\
            "19.19, 22.18, 32.03, 65.06, 199.7",\
            "18.86, 21.79, 31.51, 63.43, 191.8",\
            "18.83, 21.73, 31.27, 62.43, 186.7",\
            "37.61, 39.8, 48.11, 76.52, 191" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "62.28, 64.21, 69.66, 83.8, 116.2",\
            "62.81, 64.71, 70.07, 83.95, 115.5",\
            "67.44, 69.31, 74.58, 88.24, 119.1",\
            "88.59, 90.42, 95.6, 109, 138.8",\
            "176.1, 177.9, 183.1, 196.4, 226.3",\
            "493.1, 496.4, 504.7, 523.3, 563.6" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "21.29, 23.08, 29.2, 47.67, 94.41",\
            "21.09, 22.86, 28.77, 46.62, 91.61",\
            "20.91, 22.63, 28.46, 45.82, 89.42",\
            "20.67, 22.33, 27.94, 44.7, 86.3",\
            "20.79, 22.45, 28.07, 44.75, 86.07",\
            "47.39, 47.96, 51.98, 68.18, 114.4" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006224, 0.006231, 0.006241, 0.006235, 0.006231",\
            "0.006246, 0.006252, 0.006267, 0.006261, 0.006252",\
            "0.006246, 0.006257, 0.006281, 0.006288, 0.006269",\
            "0.006234, 0.006241, 0.006257, 0.006284, 0.006285",\
            "0.006203, 0.006208, 0.006219, 0.006235, 0.006254",\
            "0.006159, 0.006161, 0.006165, 0.006175, 0.006193" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.0102, 0.01021, 0.01025, 0.01027, 0.01025",\
            "0.0102, 0.01021, 0.01024, 0.01027, 0.01026",\
            "0.01019, 0.0102, 0.01023, 0.01027, 0.01027",\
            "0.01019, 0.0102, 0.01022, 0.01026, 0.01029",\
            "0.01017, 0.01017, 0.01018, 0.0102, 0.01024",\
            "0.01029, 0.01027, 0.01022, 0.01018, 0.01018" );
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
            "53.83, 55.5, 61.36, 84.21, 175.2",\
            "150.2, 151.9, 157.7, 180.5, 271.5",\
            "466.9, 471.2, 481, 505.4, 595.1" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.686, 12.59, 24, 71.16, 261.2",\
            "9.696, 12.59, 24, 71.17, 261.2",\
            "9.694, 12.59, 24, 71.17, 261.2",\
            "9.707, 12.61, 24.01, 71.2, 261.2",\
            "10.78, 13.44, 24.36, 71.18, 261.2",\
            "34.98, 36.77, 43.39, 80.7, 262.8" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "51.47, 53.36, 57.84, 68.04, 100.1",\
            "52.96, 54.85, 59.32, 69.52, 101.5",\
            "58.4, 60.29, 64.77, 74.97, 107",\
            "80.8, 82.68, 87.16, 97.37, 129.4",\
            "171, 172.9, 177.4, 187.6, 219.7",\
            "494.8, 499.4, 509.3, 525.7, 560" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "15.18, 16.43, 20.01, 33.58, 93.82",\
            "15.22, 16.43, 20.03, 33.58, 93.81",\
            "15.25, 16.41, 20, 33.59, 93.83",\
            "15.16, 16.42, 20.02, 33.55, 93.82",\
            "15.37, 16.63, 20.15, 33.61, 93.8",\
            "41.08, 42.02, 44.14, 51.81, 101.8" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002303, 0.002318, 0.002345, 0.002367, 0.002376",\
            "0.002301, 0.002316, 0.002343, 0.002368, 0.002379",\
            "0.002296, 0.002312, 0.002337, 0.002362, 0.002378",\
            "0.002278, 0.00229, 0.00231, 0.002337, 0.002365",\
            "0.002231, 0.002242, 0.002263, 0.002291, 0.002324",\
            "0.002192, 0.002201, 0.002222, 0.002251, 0.002281" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002784, 0.002799, 0.002827, 0.002852, 0.00286",\
            "0.00278, 0.002796, 0.002825, 0.002851, 0.002858",\
            "0.002775, 0.00279, 0.00282, 0.002848, 0.002856",\
            "0.002766, 0.002779, 0.002803, 0.00283, 0.002847",\
            "0.00273, 0.002741, 0.002763, 0.00279, 0.002816",\
            "0.002696, 0.002705, 0.002724, 0.002753, 0.002784" );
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
            "23.19, 24.06, 27.08, 38.61, 84.14",\
            "29.11, 29.97, 32.99, 44.51, 90.06",\
            "53.33, 54.19, 57.2, 68.71, 114.3",\
            "149.6, 150.5, 153.5, 164.9, 210.5",\
            "464.9, 467.4, 473.8, 488.7, 533.9" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.253, 10.67, 16.25, 39.55, 134.4",\
            "9.25, 10.68, 16.25, 39.55, 134.4",\
            "9.25, 10.7, 16.27, 39.55, 134.5",\
            "9.262, 10.69, 16.27, 39.55, 134.4",\
            "10.47, 11.7, 16.93, 39.7, 134.4",\
            "34.74, 35.6, 38.96, 54.47, 139.1" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "35.44, 36.18, 38.27, 43.59, 59.86",\
            "36.93, 37.67, 39.76, 45.08, 61.34",\
            "42.39, 43.14, 45.22, 50.55, 66.82",\
            "64.82, 65.56, 67.65, 72.98, 89.26",\
            "155.2, 155.9, 158.1, 163.4, 179.7",\
            "451.5, 454.1, 460.9, 473.6, 495.2" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "10.29, 10.84, 12.69, 19.56, 49.37",\
            "10.28, 10.85, 12.66, 19.55, 49.38",\
            "10.34, 10.85, 12.68, 19.56, 49.38",\
            "10.3, 10.86, 12.69, 19.56, 49.41",\
            "10.93, 11.51, 13.13, 19.76, 49.4",\
            "40.03, 40.51, 41.79, 45.28, 65.75" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004362, 0.004379, 0.004423, 0.004478, 0.004507",\
            "0.004356, 0.004375, 0.004418, 0.004478, 0.00451",\
            "0.004344, 0.004361, 0.004401, 0.004457, 0.004499",\
            "0.004305, 0.00432, 0.004352, 0.004396, 0.004454",\
            "0.004212, 0.004225, 0.004256, 0.004309, 0.004363",\
            "0.004133, 0.004142, 0.004171, 0.004224, 0.004283" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005718, 0.005737, 0.005778, 0.00583, 0.005853",\
            "0.005711, 0.00573, 0.005773, 0.005827, 0.00585",\
            "0.005704, 0.005722, 0.005763, 0.005819, 0.005848",\
            "0.005669, 0.005683, 0.005716, 0.005765, 0.005808",\
            "0.005587, 0.005601, 0.00563, 0.005683, 0.005741",\
            "0.005518, 0.005527, 0.005557, 0.005604, 0.005664" );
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
            "6.023, 6.817, 9.729, 21.16, 66.66",\
            "11.45, 12.24, 15.15, 26.62, 72.14",\
            "32.75, 34.08, 37.64, 49.04, 94.58",\
            "94.2, 98.98, 111.7, 137, 184.6",\
            "249.6, 266.9, 312.6, 401.9, 530" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.443, 8.027, 13.97, 37.73, 132.8",\
            "6.445, 8.029, 13.97, 37.73, 132.8",\
            "6.563, 8.085, 13.97, 37.73, 132.8",\
            "13.46, 14.29, 18.34, 38.96, 132.8",\
            "52.59, 54.34, 58.84, 68.92, 142",\
            "206, 211.2, 223.8, 246.1, 279.5" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.982, 2.249, 3.233, 7.132, 22.68",\
            "3.587, 3.856, 4.845, 8.748, 24.3",\
            "9.504, 9.772, 10.76, 14.67, 30.24",\
            "30.64, 31.59, 34.07, 38.94, 54.51",\
            "93.17, 97.12, 107.4, 126.5, 151.6",\
            "256.9, 272.9, 314.5, 391.9, 492.6" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.13, 2.655, 4.623, 12.49, 43.99",\
            "2.13, 2.654, 4.623, 12.5, 43.98",\
            "2.594, 3.03, 4.793, 12.49, 43.99",\
            "9.411, 9.783, 10.65, 15.47, 44.1",\
            "41.04, 42.17, 44.81, 48.26, 60.79",\
            "175, 178.9, 187, 197, 203.9" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004616, 0.004623, 0.004636, 0.004643, 0.004651",\
            "0.004558, 0.004576, 0.004602, 0.004631, 0.004648",\
            "0.004488, 0.004503, 0.004542, 0.004599, 0.004637",\
            "0.004416, 0.004428, 0.004466, 0.00453, 0.004603",\
            "0.004353, 0.004363, 0.004395, 0.004451, 0.004521",\
            "0.004368, 0.004367, 0.004373, 0.004399, 0.004453" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0007508, -0.0007471, -0.000741, -0.0007363, -0.000735",\
            "-0.0007862, -0.0007756, -0.0007571, -0.0007415, -0.0007356",\
            "-0.0008566, -0.0008402, -0.0008044, -0.0007645, -0.0007438",\
            "-0.0009348, -0.0009201, -0.0008831, -0.0008204, -0.000768",\
            "-0.0009964, -0.0009847, -0.0009546, -0.0008977, -0.0008247",\
            "-0.001002, -0.0009992, -0.0009883, -0.0009562, -0.0008984" );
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
            "5.14, 8.229, 19.64, 65.12, 247",\
            "6.583, 9.691, 21.12, 66.62, 248.5",\
            "12.01, 15.12, 26.58, 72.1, 254",\
            "33.71, 37.61, 49, 94.54, 276.5",\
            "97.69, 111.6, 136.9, 184.5, 366.4",\
            "262.4, 312.2, 401.7, 529.9, 726.7" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7.594, 13.93, 37.69, 132.7, 512.9",\
            "7.594, 13.93, 37.69, 132.7, 512.9",\
            "7.672, 13.93, 37.69, 132.7, 512.9",\
            "14.1, 18.35, 38.94, 132.7, 512.9",\
            "54.04, 58.94, 68.97, 142, 513",\
            "210.2, 224, 246.3, 279.6, 555.8" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.169, 3.219, 7.117, 22.67, 84.86",\
            "3.776, 4.831, 8.734, 24.29, 86.48",\
            "9.693, 10.75, 14.66, 30.22, 92.42",\
            "31.33, 34.05, 38.93, 54.5, 116.7",\
            "96.06, 107.3, 126.4, 151.6, 213.8",\
            "268.7, 314.2, 391.7, 492.5, 602.4" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.512, 4.611, 12.48, 43.97, 169.9",\
            "2.511, 4.611, 12.48, 43.97, 169.9",\
            "2.918, 4.788, 12.48, 43.98, 169.9",\
            "9.737, 10.68, 15.48, 44.09, 169.9",\
            "42.05, 44.92, 48.33, 60.8, 170.9",\
            "178.3, 187.3, 197.2, 204, 243.5" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001158, 0.001161, 0.001163, 0.001165, 0.001173",\
            "0.001145, 0.001153, 0.001159, 0.001164, 0.001171",\
            "0.001129, 0.001139, 0.001153, 0.001162, 0.001171",\
            "0.00111, 0.001119, 0.001135, 0.001153, 0.001169",\
            "0.001093, 0.001101, 0.001115, 0.001132, 0.001159",\
            "0.001095, 0.001097, 0.001103, 0.001116, 0.001134" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0001983, -0.0001968, -0.0001959, -0.0001955, -0.0001955",\
            "-0.0002058, -0.0002009, -0.0001971, -0.0001957, -0.0001953",\
            "-0.0002217, -0.0002123, -0.0002027, -0.0001977, -0.0001961",\
            "-0.0002412, -0.0002314, -0.0002162, -0.0002036, -0.000198",\
            "-0.0002574, -0.0002494, -0.0002355, -0.0002174, -0.0002038",\
            "-0.00026, -0.0002572, -0.0002495, -0.0002354, -0.0002172" );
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
