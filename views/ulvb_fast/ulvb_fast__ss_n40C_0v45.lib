library (ulvb_fast__ss_n40C_0v45) {
  /* ulvbootlabs, characterized by ngspice on the Magic C-only extraction (src/ulvbootlabs/characterize.py)
     and checked against an independent bench (src/ulvbootlabs/libcheck, reports/liberty-check.md).
     Each input level is held 1 s; the input is high from the DC point, falls at 1 hold (preamble), rises
     at 2 and falls at 3 holds (the measured edges), each a linear ramp of slew / 0.8.
     Delays 50 % in to 50 % out; transitions 10-90 %.
     Internal energy (rise_power, fall_power, pJ): VDD x the integral, over the hold after the edge starts, of the
     current drawn from VPWR and VPB less that current's mean over the hold's last 10 % (leakage left out), less
     C_load x VDD^2 on an output rise. Pin capacitance: the input's charge during its ramp / VDD at the middle
     table point, rise and fall; capacitance is their mean. Leakage: VDD x (I(VPWR) + I(VPB)) at the DC
     operating point of each input state (the steady state; where DC needs ngspice's pseudo-transient, at the end
     of a 1 s (tt) or 1000 s (ss) hold after an edge into the state). max_transition is the largest input-slew index;
     max_capacitance the largest load whose output transitions stay within it. */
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
      capacitance : 0.006134;
      rise_capacitance : 0.00616;
      fall_capacitance : 0.006108;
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
            "36.49, 38.64, 44.77, 60.38, 97.78",\
            "37.34, 39.44, 45.43, 60.6, 96.37",\
            "42.34, 44.38, 50.2, 64.88, 98.82",\
            "65.79, 67.79, 73.46, 87.73, 120.3",\
            "161.7, 163.6, 169.1, 182.8, 213.4",\
            "502, 506.2, 516.5, 538.7, 580.5" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "15.62, 17.82, 24.9, 44.73, 113.6",\
            "15.27, 17.4, 24.24, 43.27, 107.4",\
            "14.87, 16.97, 23.5, 41.61, 100.3",\
            "14.58, 16.68, 23.01, 40.33, 94.75",\
            "14.59, 16.87, 22.88, 38.91, 87.37",\
            "39.68, 41.39, 47.11, 63.19, 103.4" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "148.7, 157.7, 186.6, 258.8, 483.9",\
            "150.1, 159.2, 188, 260.1, 484.7",\
            "155.5, 164.4, 193.3, 265.2, 488.9",\
            "177.2, 186.2, 214.9, 286.6, 508.7",\
            "264.9, 273.7, 302.2, 373.5, 592.7",\
            "618, 627, 655.2, 726.9, 943.5" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "50.02, 62.93, 98.08, 211.1, 640",\
            "50.09, 62.85, 97.9, 210.9, 638.7",\
            "49.97, 62.83, 97.72, 210.5, 636.5",\
            "49.93, 62.82, 97.73, 210, 632.7",\
            "50.2, 63.01, 97.77, 209.3, 625.6",\
            "53.98, 64.85, 102.2, 210, 619.5" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004259, 0.004291, 0.004362, 0.004435, 0.004467",\
            "0.004268, 0.004302, 0.004375, 0.004451, 0.00448",\
            "0.004272, 0.004303, 0.004374, 0.004452, 0.004485",\
            "0.004264, 0.004295, 0.004362, 0.004431, 0.004479",\
            "0.004237, 0.00425, 0.004307, 0.00437, 0.004448",\
            "0.004254, 0.004258, 0.004266, 0.004306, 0.004363" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008435, 0.008452, 0.008491, 0.008531, 0.008546",\
            "0.00843, 0.00845, 0.008487, 0.008529, 0.008544",\
            "0.008429, 0.008447, 0.008484, 0.008527, 0.008547",\
            "0.008415, 0.008434, 0.00847, 0.008514, 0.008536",\
            "0.008377, 0.008392, 0.008421, 0.00846, 0.008492",\
            "0.008314, 0.008328, 0.008351, 0.008391, 0.008436" );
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
      capacitance : 0.01186;
      rise_capacitance : 0.01224;
      fall_capacitance : 0.01148;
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
            "47.08, 49.65, 57.52, 80.38, 152.6",\
            "47.14, 49.6, 57.1, 78.63, 144.1",\
            "52.17, 54.57, 61.87, 82.71, 144.7",\
            "75.95, 78.3, 85.45, 105.9, 166.2",\
            "172.5, 174.9, 181.9, 201.9, 260.5",\
            "533.6, 537.4, 547.6, 572.6, 634.3" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "20.63, 23.92, 34.99, 73.82, 235.4",\
            "19.68, 22.75, 33.03, 68.08, 211.9",\
            "19.18, 22.18, 32.04, 65.09, 199.4",\
            "19.09, 21.92, 31.74, 63.8, 193.1",\
            "19.22, 22.24, 31.51, 62.82, 187.1",\
            "37.61, 39.8, 48.11, 76.6, 191.5" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "62.28, 64.21, 69.67, 83.8, 116.2",\
            "62.8, 64.7, 70.06, 83.94, 115.4",\
            "67.41, 69.27, 74.53, 88.18, 118.9",\
            "88.66, 90.5, 95.7, 109.2, 139.4",\
            "176.2, 178, 183.2, 196.5, 226.5",\
            "493.1, 496.4, 504.7, 523.3, 563.6" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "21.29, 23.08, 29.23, 47.68, 94.44",\
            "21.06, 22.82, 28.74, 46.59, 91.52",\
            "20.89, 22.65, 28.41, 45.75, 89.2",\
            "20.93, 22.52, 28.3, 45.18, 87.47",\
            "21.31, 23.53, 28.37, 45.21, 86.79",\
            "46.69, 47.55, 51.88, 68.17, 114.8" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004904, 0.004914, 0.004962, 0.005031, 0.005063",\
            "0.004905, 0.004922, 0.004975, 0.005064, 0.005085",\
            "0.0049, 0.004912, 0.004965, 0.005069, 0.005104",\
            "0.004879, 0.004887, 0.004912, 0.005, 0.005091",\
            "0.00484, 0.004844, 0.004856, 0.004885, 0.004995",\
            "0.004827, 0.004824, 0.00483, 0.004838, 0.004932" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.0102, 0.01021, 0.01023, 0.01027, 0.01025",\
            "0.01019, 0.0102, 0.01023, 0.01027, 0.01026",\
            "0.01019, 0.0102, 0.01022, 0.01027, 0.01027",\
            "0.01018, 0.01018, 0.01021, 0.01025, 0.01028",\
            "0.01016, 0.01016, 0.01017, 0.0102, 0.01023",\
            "0.01029, 0.01026, 0.01022, 0.01018, 0.01018" );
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
      capacitance : 0.002829;
      rise_capacitance : 0.002856;
      fall_capacitance : 0.002803;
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
            "23.68, 25.36, 31.24, 54.09, 145.1",\
            "29.61, 31.29, 37.16, 60.02, 151",\
            "53.84, 55.51, 61.37, 84.21, 175.2",\
            "150.2, 151.9, 157.7, 180.5, 271.5",\
            "466.9, 471.2, 481, 505.4, 595.1" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "9.685, 12.59, 24, 71.16, 261.2",\
            "9.685, 12.59, 24, 71.17, 261.2",\
            "9.695, 12.6, 24, 71.16, 261.2",\
            "9.756, 12.65, 24.07, 71.17, 261.2",\
            "11.02, 14.24, 24.53, 71.45, 261.2",\
            "34.98, 36.77, 43.39, 80.7, 263.6" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "51.47, 53.36, 57.84, 68.04, 100.1",\
            "52.95, 54.84, 59.32, 69.52, 101.5",\
            "58.4, 60.29, 64.77, 74.97, 107",\
            "80.78, 82.68, 87.15, 97.37, 129.4",\
            "171, 172.9, 177.4, 187.8, 219.7",\
            "494.8, 499.4, 509.3, 525.7, 560" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "15.18, 16.43, 20.01, 33.56, 93.81",\
            "15.19, 16.45, 20, 33.56, 93.81",\
            "15.26, 16.43, 20.01, 33.57, 93.84",\
            "15.3, 16.53, 20.21, 33.69, 93.83",\
            "16.93, 17.34, 20.43, 34.07, 93.91",\
            "41.07, 42.02, 44.14, 51.81, 102" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002309, 0.002325, 0.002352, 0.002373, 0.002384",\
            "0.002308, 0.002324, 0.002351, 0.002376, 0.002387",\
            "0.002305, 0.002321, 0.002345, 0.002371, 0.002389",\
            "0.002285, 0.002297, 0.002318, 0.002345, 0.00237",\
            "0.002241, 0.002249, 0.002273, 0.002312, 0.002345",\
            "0.002199, 0.002209, 0.002229, 0.002258, 0.002323" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.002787, 0.002802, 0.00283, 0.002855, 0.002863",\
            "0.002784, 0.0028, 0.002829, 0.002855, 0.002862",\
            "0.00278, 0.002795, 0.002824, 0.002852, 0.002861",\
            "0.002768, 0.002781, 0.002805, 0.002834, 0.00285",\
            "0.002736, 0.002745, 0.002764, 0.002793, 0.002824",\
            "0.002698, 0.002707, 0.002726, 0.002754, 0.002785" );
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
      capacitance : 0.007195;
      rise_capacitance : 0.007227;
      fall_capacitance : 0.007163;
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
            "9.25, 10.67, 16.25, 39.55, 134.5",\
            "9.246, 10.67, 16.26, 39.55, 134.4",\
            "9.267, 10.68, 16.26, 39.55, 134.4",\
            "9.311, 10.81, 16.37, 39.62, 134.4",\
            "10.6, 11.8, 17.24, 39.96, 134.5",\
            "34.74, 35.6, 38.96, 54.47, 139.2" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "35.44, 36.18, 38.27, 43.59, 59.86",\
            "36.93, 37.67, 39.76, 45.08, 61.35",\
            "42.38, 43.13, 45.21, 50.54, 66.81",\
            "64.81, 65.55, 67.65, 72.99, 89.26",\
            "155.2, 155.9, 158.1, 163.6, 179.8",\
            "451.5, 454.1, 460.9, 473.6, 495.2" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "10.3, 10.83, 12.69, 19.56, 49.38",\
            "10.28, 10.86, 12.67, 19.55, 49.38",\
            "10.33, 10.84, 12.68, 19.56, 49.37",\
            "10.55, 11.07, 12.81, 19.63, 49.42",\
            "11.79, 11.87, 13.79, 19.92, 49.76",\
            "40.03, 40.51, 41.79, 45.28, 65.75" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004369, 0.004389, 0.004429, 0.004486, 0.004516",\
            "0.004367, 0.004387, 0.004428, 0.004489, 0.004521",\
            "0.004357, 0.004374, 0.004415, 0.00447, 0.00451",\
            "0.004314, 0.004328, 0.004359, 0.00441, 0.004462",\
            "0.004223, 0.004239, 0.004268, 0.004331, 0.004399",\
            "0.004142, 0.004153, 0.004181, 0.004233, 0.004305" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005721, 0.005739, 0.005782, 0.005833, 0.005856",\
            "0.005717, 0.005736, 0.005779, 0.005834, 0.005856",\
            "0.005708, 0.005726, 0.005766, 0.005822, 0.005852",\
            "0.005672, 0.005689, 0.005718, 0.005769, 0.005817",\
            "0.005574, 0.005587, 0.005634, 0.005684, 0.005747",\
            "0.005522, 0.005532, 0.005561, 0.005608, 0.005669" );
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
      capacitance : 0.02196;
      rise_capacitance : 0.02247;
      fall_capacitance : 0.02146;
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
            "6.443, 8.027, 13.97, 37.73, 132.8",\
            "6.445, 8.028, 13.97, 37.73, 132.8",\
            "6.564, 8.088, 13.97, 37.73, 132.8",\
            "13.46, 14.31, 18.35, 38.97, 132.8",\
            "52.59, 54.34, 58.84, 68.96, 142.2",\
            "206, 211.2, 223.8, 246.1, 279.9" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.982, 2.249, 3.233, 7.132, 22.68",\
            "3.587, 3.856, 4.845, 8.748, 24.3",\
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
            "2.131, 2.656, 4.624, 12.5, 43.98",\
            "2.597, 3.057, 4.8, 12.5, 43.99",\
            "9.411, 9.783, 10.65, 15.49, 44.16",\
            "41.04, 42.17, 44.81, 48.26, 61.21",\
            "175, 179, 187, 197, 203.9" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004624, 0.00463, 0.004642, 0.004651, 0.004658",\
            "0.00457, 0.004586, 0.004612, 0.004641, 0.004657",\
            "0.004499, 0.004513, 0.004555, 0.004608, 0.004648",\
            "0.004423, 0.004441, 0.004475, 0.004544, 0.004617",\
            "0.004362, 0.004374, 0.004405, 0.00447, 0.004556",\
            "0.004378, 0.004377, 0.004383, 0.004411, 0.004492" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0007501, -0.0007463, -0.00074, -0.0007353, -0.0007341",\
            "-0.0007858, -0.0007755, -0.0007573, -0.0007406, -0.0007354",\
            "-0.000855, -0.0008384, -0.000803, -0.0007619, -0.0007416",\
            "-0.0009322, -0.0009175, -0.0008805, -0.0008178, -0.0007623",\
            "-0.0009945, -0.0009828, -0.0009527, -0.0008958, -0.0008223",\
            "-0.0009996, -0.0009966, -0.0009856, -0.0009535, -0.0008957" );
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
      capacitance : 0.005406;
      rise_capacitance : 0.005455;
      fall_capacitance : 0.005358;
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
            "33.71, 37.61, 49.01, 94.55, 276.5",\
            "97.69, 111.6, 136.9, 184.6, 366.4",\
            "262.4, 312.2, 401.7, 529.9, 726.7" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7.595, 13.93, 37.69, 132.7, 512.9",\
            "7.595, 13.93, 37.69, 132.7, 512.9",\
            "7.678, 13.94, 37.69, 132.7, 513",\
            "14.11, 18.36, 38.95, 132.7, 513",\
            "54.04, 58.94, 69, 142.2, 513",\
            "210.2, 224, 246.3, 279.9, 556.2" );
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
            "2.512, 4.611, 12.48, 43.97, 169.9",\
            "2.514, 4.612, 12.48, 43.97, 169.9",\
            "2.95, 4.795, 12.49, 43.98, 169.9",\
            "9.737, 10.68, 15.5, 44.14, 169.9",\
            "42.05, 44.93, 48.33, 61.23, 171",\
            "178.3, 187.3, 197.2, 204, 244.8" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001158, 0.001161, 0.001164, 0.001166, 0.001172",\
            "0.001146, 0.001154, 0.001161, 0.001165, 0.001173",\
            "0.001129, 0.00114, 0.001153, 0.001163, 0.001172",\
            "0.00111, 0.001121, 0.001137, 0.001155, 0.001169",\
            "0.001095, 0.001103, 0.001119, 0.00114, 0.001164",\
            "0.001096, 0.001098, 0.001105, 0.001125, 0.001159" );
        }
        fall_power (energy_6x5) {
          index_1 ("1, 4, 15, 60, 240, 960");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0001992, -0.0001978, -0.000197, -0.0001966, -0.0001966",\
            "-0.0002072, -0.0002016, -0.0001983, -0.0001971, -0.0001967",\
            "-0.0002229, -0.0002131, -0.000203, -0.0001986, -0.0001973",\
            "-0.0002422, -0.0002322, -0.0002164, -0.0002036, -0.0001987",\
            "-0.0002583, -0.0002503, -0.0002364, -0.0002176, -0.0002038",\
            "-0.0002609, -0.0002582, -0.0002504, -0.0002363, -0.0002178" );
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
