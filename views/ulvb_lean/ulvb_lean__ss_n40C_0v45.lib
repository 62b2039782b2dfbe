library (ulvb_lean__ss_n40C_0v45) {
  /* ulvbootlabs, characterized by ngspice on the Magic C-only extraction (src/ulvbootlabs/characterize.py)
     and checked against an independent bench (src/ulvbootlabs/libcheck, reports/liberty-check.md).
     Input history: a bootstrapped driver's next edge depends on how long its input held the level before it, so
     each timing and power entry is the larger of two histories, every input level held 1000 s and every
     level held 5 s, and covers an input that holds each level for any time between the two (1000 s is
     the static check's hold). Shorter holds are not covered: a driver's precharge is then cut short. An edge
     after a hold in that range can be faster than its entry (reports/liberty-check.md gives how much at the
     points the bench measures); a min-delay check through a driver should allow for it.
     The input is high from the DC point for 5 s, falls (preamble), is low 1000 s, rises, high
     1000 s, falls, low 5 s, rises, high 5 s, falls (the four measured edges), each a linear
     ramp of slew / 0.8; each measured edge is read over the 5 s window after its start.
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
  default_max_transition : 9.6e+05;
  lu_table_template (delay_6x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
  }
  power_lut_template (energy_6x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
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
    cell_leakage_power : -1.753e-05;
    leakage_power () {
      when : "!A";
      value : -2.15e-05;
    }
    leakage_power () {
      when : "A";
      value : -1.356e-05;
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
      capacitance : 0.007977;
      rise_capacitance : 0.008997;
      fall_capacitance : 0.006957;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1337, 1541, 2299, 5333, 1.762e+04",\
            "2853, 3015, 3623, 6049, 1.584e+04",\
            "7862, 8006, 8521, 1.062e+04, 1.915e+04",\
            "2.273e+04, 2.314e+04, 2.415e+04, 2.627e+04, 3.418e+04",\
            "5.852e+04, 5.975e+04, 6.286e+04, 6.915e+04, 7.896e+04",\
            "1.12e+05, 1.153e+05, 1.239e+05, 1.432e+05, 1.774e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1215, 1746, 3739, 1.179e+04, 4.501e+04",\
            "976.9, 1397, 2988, 9391, 3.566e+04",\
            "1062, 1379, 2666, 8145, 3.094e+04",\
            "2796, 3134, 3995, 8239, 2.975e+04",\
            "8836, 9885, 1.257e+04, 1.671e+04, 3.525e+04",\
            "2.674e+04, 2.936e+04, 3.759e+04, 5.515e+04, 8.075e+04" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.85e+04, 3.971e+04, 4.232e+04, 4.648e+04, 5.162e+04",\
            "3.926e+04, 4.045e+04, 4.306e+04, 4.72e+04, 5.232e+04",\
            "4.375e+04, 4.493e+04, 4.751e+04, 5.159e+04, 5.664e+04",\
            "6.693e+04, 6.81e+04, 7.063e+04, 7.466e+04, 7.963e+04",\
            "1.65e+05, 1.662e+05, 1.686e+05, 1.726e+05, 1.774e+05",\
            "5.338e+05, 5.367e+05, 5.431e+05, 5.521e+05, 5.617e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.301e+04, 1.345e+04, 1.432e+04, 1.547e+04, 1.677e+04",\
            "1.3e+04, 1.342e+04, 1.427e+04, 1.542e+04, 1.669e+04",\
            "1.291e+04, 1.33e+04, 1.411e+04, 1.522e+04, 1.642e+04",\
            "1.288e+04, 1.332e+04, 1.405e+04, 1.532e+04, 1.64e+04",\
            "1.377e+04, 1.408e+04, 1.671e+04, 1.636e+04, 1.669e+04",\
            "3.695e+04, 3.64e+04, 3.516e+04, 3.303e+04, 3.108e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005238, 0.005237, 0.005232, 0.005223, 0.005228",\
            "0.005236, 0.005236, 0.005243, 0.00524, 0.005239",\
            "0.005244, 0.005237, 0.005245, 0.005246, 0.005244",\
            "0.005235, 0.005239, 0.005233, 0.005233, 0.005242",\
            "0.005252, 0.005242, 0.005242, 0.005237, 0.005226",\
            "0.005235, 0.005232, 0.00523, 0.005218, 0.005195" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008867, 0.008881, 0.008891, 0.008908, 0.008908",\
            "0.00885, 0.008859, 0.008871, 0.00889, 0.008892",\
            "0.008837, 0.008846, 0.008866, 0.00888, 0.00888",\
            "0.008823, 0.008835, 0.008852, 0.00887, 0.008882",\
            "0.008834, 0.008831, 0.008854, 0.008888, 0.008903",\
            "0.008912, 0.0089, 0.008881, 0.00889, 0.008912" );
        }
      }
    }
  }
  cell (ulvb_lean__boot_ee) {
    area : 119.6460;
    cell_footprint : "boot_ee";
    cell_leakage_power : 4.507e-05;
    leakage_power () {
      when : "!A";
      value : 4.542e-05;
    }
    leakage_power () {
      when : "A";
      value : 4.473e-05;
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
      capacitance : 0.01057;
      rise_capacitance : 0.01183;
      fall_capacitance : 0.009303;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3317, 4234, 7633, 2.131e+04, 7.6e+04",\
            "4695, 5528, 8646, 2.109e+04, 7.089e+04",\
            "9519, 1.028e+04, 1.31e+04, 2.447e+04, 6.996e+04",\
            "2.515e+04, 2.583e+04, 2.806e+04, 3.751e+04, 7.869e+04",\
            "6.51e+04, 6.664e+04, 7.069e+04, 7.99e+04, 1.11e+05",\
            "1.344e+05, 1.38e+05, 1.474e+05, 1.686e+05, 2.085e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5486, 7864, 1.678e+04, 5.249e+04, 1.955e+05",\
            "4997, 7158, 1.527e+04, 4.775e+04, 1.778e+05",\
            "4515, 6494, 1.392e+04, 4.357e+04, 1.623e+05",\
            "4538, 5906, 1.179e+04, 3.838e+04, 1.464e+05",\
            "1.01e+04, 1.175e+04, 1.623e+04, 3.31e+04, 1.233e+05",\
            "2.76e+04, 3.059e+04, 3.966e+04, 6.099e+04, 1.17e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.021e+04, 6.205e+04, 6.604e+04, 7.242e+04, 8.052e+04",\
            "6.08e+04, 6.262e+04, 6.657e+04, 7.289e+04, 8.088e+04",\
            "6.499e+04, 6.677e+04, 7.062e+04, 7.677e+04, 8.452e+04",\
            "8.811e+04, 8.986e+04, 9.365e+04, 9.969e+04, 1.073e+05",\
            "1.861e+05, 1.878e+05, 1.915e+05, 1.976e+05, 2.05e+05",\
            "5.757e+05, 5.785e+05, 5.84e+05, 5.92e+05, 6.007e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.074e+04, 2.136e+04, 2.275e+04, 2.486e+04, 2.774e+04",\
            "2.062e+04, 2.124e+04, 2.256e+04, 2.464e+04, 2.742e+04",\
            "2.031e+04, 2.091e+04, 2.214e+04, 2.395e+04, 2.654e+04",\
            "2.025e+04, 2.08e+04, 2.192e+04, 2.369e+04, 2.63e+04",\
            "2.085e+04, 2.151e+04, 2.308e+04, 2.484e+04, 2.665e+04",\
            "3.729e+04, 3.615e+04, 3.431e+04, 3.107e+04, 3.005e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005264, 0.005266, 0.005257, 0.005247, 0.00527",\
            "0.005267, 0.005268, 0.005266, 0.005264, 0.005262",\
            "0.005256, 0.005253, 0.00526, 0.005255, 0.005255",\
            "0.005242, 0.005247, 0.005247, 0.005245, 0.00525",\
            "0.005225, 0.005231, 0.005234, 0.005246, 0.005266",\
            "0.005237, 0.005241, 0.005265, 0.005273, 0.0053" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009289, 0.009302, 0.009309, 0.009328, 0.00932",\
            "0.00928, 0.009286, 0.009298, 0.009306, 0.009304",\
            "0.009245, 0.009252, 0.009273, 0.009282, 0.009286",\
            "0.009237, 0.00924, 0.009254, 0.00927, 0.009269",\
            "0.009215, 0.009218, 0.009229, 0.009251, 0.009262",\
            "0.009252, 0.009252, 0.009257, 0.00928, 0.009274" );
        }
      }
    }
  }
  cell (ulvb_lean__buf_8) {
    area : 30.4980;
    cell_footprint : "buf";
    cell_leakage_power : -1.249e-05;
    leakage_power () {
      when : "!A";
      value : -1.327e-05;
    }
    leakage_power () {
      when : "A";
      value : -1.171e-05;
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
      capacitance : 0.004444;
      rise_capacitance : 0.004778;
      fall_capacitance : 0.004109;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5165, 6338, 1.069e+04, 2.795e+04, 9.682e+04",\
            "6718, 7891, 1.224e+04, 2.951e+04, 9.84e+04",\
            "1.167e+04, 1.284e+04, 1.719e+04, 3.446e+04, 1.034e+05",\
            "2.744e+04, 2.859e+04, 3.288e+04, 5.007e+04, 1.189e+05",\
            "7.083e+04, 7.207e+04, 7.646e+04, 9.348e+04, 1.619e+05",\
            "1.61e+05, 1.634e+05, 1.701e+05, 1.89e+05, 2.571e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7371, 9690, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7372, 9688, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7376, 9690, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7653, 9913, 1.85e+04, 5.321e+04, 1.923e+05",\
            "1.042e+04, 1.244e+04, 2.038e+04, 5.401e+04, 1.925e+05",\
            "2.741e+04, 2.925e+04, 3.523e+04, 6.401e+04, 1.963e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.474e+04, 3.569e+04, 3.803e+04, 4.224e+04, 4.795e+04",\
            "3.628e+04, 3.724e+04, 3.957e+04, 4.379e+04, 4.95e+04",\
            "4.224e+04, 4.319e+04, 4.553e+04, 4.974e+04, 5.545e+04",\
            "6.695e+04, 6.791e+04, 7.022e+04, 7.444e+04, 8.016e+04",\
            "1.661e+05, 1.671e+05, 1.694e+05, 1.736e+05, 1.792e+05",\
            "5.398e+05, 5.422e+05, 5.477e+05, 5.567e+05, 5.672e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.106e+04, 1.153e+04, 1.25e+04, 1.4e+04, 1.583e+04",\
            "1.107e+04, 1.152e+04, 1.253e+04, 1.4e+04, 1.582e+04",\
            "1.111e+04, 1.151e+04, 1.253e+04, 1.402e+04, 1.582e+04",\
            "1.119e+04, 1.163e+04, 1.272e+04, 1.441e+04, 1.611e+04",\
            "1.27e+04, 1.281e+04, 1.539e+04, 1.546e+04, 1.643e+04",\
            "3.09e+04, 3.08e+04, 3.101e+04, 3.006e+04, 2.843e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003134, 0.003135, 0.003155, 0.003179, 0.0032",\
            "0.003084, 0.003093, 0.003106, 0.003138, 0.003169",\
            "0.003055, 0.003068, 0.003081, 0.003107, 0.003149",\
            "0.003033, 0.003035, 0.003057, 0.003081, 0.003124",\
            "0.002986, 0.002989, 0.003016, 0.00304, 0.003096",\
            "0.002968, 0.002968, 0.002986, 0.003014, 0.003049" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00377, 0.003777, 0.003795, 0.003811, 0.003819",\
            "0.003748, 0.003755, 0.003776, 0.003797, 0.003802",\
            "0.003748, 0.00376, 0.003775, 0.003795, 0.003802",\
            "0.00373, 0.003731, 0.003747, 0.003772, 0.003778",\
            "0.00369, 0.003678, 0.003704, 0.003767, 0.003785",\
            "0.003703, 0.003708, 0.003722, 0.003734, 0.003765" );
        }
      }
    }
  }
  cell (ulvb_lean__clkbuf_16) {
    area : 58.6500;
    cell_footprint : "clkbuf";
    cell_leakage_power : 0.0004221;
    leakage_power () {
      when : "!A";
      value : 0.0004153;
    }
    leakage_power () {
      when : "A";
      value : 0.000429;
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
      capacitance : 0.01144;
      rise_capacitance : 0.01221;
      fall_capacitance : 0.01067;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5198, 5787, 7976, 1.664e+04, 5.11e+04",\
            "6778, 7366, 9553, 1.822e+04, 5.269e+04",\
            "1.233e+04, 1.292e+04, 1.511e+04, 2.377e+04, 5.825e+04",\
            "3.07e+04, 3.128e+04, 3.344e+04, 4.202e+04, 7.646e+04",\
            "8.45e+04, 8.515e+04, 8.741e+04, 9.6e+04, 1.301e+05",\
            "2.161e+05, 2.175e+05, 2.215e+05, 2.325e+05, 2.674e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6973, 8134, 1.248e+04, 2.987e+04, 9.944e+04",\
            "6971, 8130, 1.248e+04, 2.987e+04, 9.944e+04",\
            "6985, 8137, 1.247e+04, 2.987e+04, 9.943e+04",\
            "7222, 8350, 1.262e+04, 2.993e+04, 9.944e+04",\
            "9933, 1.094e+04, 1.483e+04, 3.119e+04, 9.988e+04",\
            "2.681e+04, 2.749e+04, 3.024e+04, 4.362e+04, 1.063e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.521e+04, 2.558e+04, 2.666e+04, 2.901e+04, 3.262e+04",\
            "2.678e+04, 2.715e+04, 2.823e+04, 3.059e+04, 3.419e+04",\
            "3.277e+04, 3.314e+04, 3.422e+04, 3.657e+04, 4.016e+04",\
            "5.751e+04, 5.789e+04, 5.895e+04, 6.13e+04, 6.491e+04",\
            "1.567e+05, 1.571e+05, 1.581e+05, 1.604e+05, 1.64e+05",\
            "5.135e+05, 5.149e+05, 5.187e+05, 5.261e+05, 5.36e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7597, 7794, 8289, 9238, 1.05e+04",\
            "7602, 7783, 8308, 9240, 1.046e+04",\
            "7620, 7785, 8316, 9277, 1.05e+04",\
            "7783, 8058, 8382, 9581, 1.061e+04",\
            "8974, 8883, 8757, 1.037e+04, 1.111e+04",\
            "3.108e+04, 3.081e+04, 3.034e+04, 3.028e+04, 2.873e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005991, 0.006002, 0.006026, 0.006065, 0.006083",\
            "0.005908, 0.005923, 0.005944, 0.005986, 0.006026",\
            "0.00585, 0.005874, 0.005875, 0.005911, 0.00596",\
            "0.005748, 0.005761, 0.005785, 0.005832, 0.005864",\
            "0.005596, 0.005592, 0.005606, 0.005658, 0.005711",\
            "0.005374, 0.005389, 0.005414, 0.005443, 0.005487" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008011, 0.008013, 0.008045, 0.008072, 0.008092",\
            "0.008001, 0.008014, 0.008033, 0.008067, 0.008081",\
            "0.007949, 0.007955, 0.007983, 0.00802, 0.008045",\
            "0.007902, 0.007915, 0.00794, 0.007947, 0.007985",\
            "0.0077, 0.007691, 0.007704, 0.00789, 0.007934",\
            "0.007709, 0.007709, 0.007719, 0.007753, 0.007788" );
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
    cell_leakage_power : 0.0001198;
    leakage_power () {
      when : "!A";
      value : 0.0001311;
    }
    leakage_power () {
      when : "A";
      value : 0.0001085;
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
      capacitance : 0.0315;
      rise_capacitance : 0.03355;
      fall_capacitance : 0.02944;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "4720, 5311, 7505, 1.618e+04, 5.067e+04",\
            "6296, 6886, 9077, 1.775e+04, 5.225e+04",\
            "1.229e+04, 1.288e+04, 1.507e+04, 2.374e+04, 5.824e+04",\
            "3.703e+04, 3.764e+04, 3.983e+04, 4.848e+04, 8.297e+04",\
            "1.231e+05, 1.256e+05, 1.327e+05, 1.475e+05, 1.822e+05",\
            "3.946e+05, 4.046e+05, 4.328e+05, 4.92e+05, 5.754e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7058, 8218, 1.257e+04, 2.996e+04, 9.952e+04",\
            "7056, 8218, 1.256e+04, 2.996e+04, 9.953e+04",\
            "7070, 8220, 1.256e+04, 2.995e+04, 9.952e+04",\
            "1.026e+04, 1.101e+04, 1.44e+04, 3.024e+04, 9.955e+04",\
            "3.918e+04, 3.96e+04, 4.071e+04, 4.688e+04, 1.028e+05",\
            "1.594e+05, 1.614e+05, 1.659e+05, 1.721e+05, 1.857e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "565.4, 575.2, 603.8, 679.1, 969.5",\
            "1814, 1854, 1970, 2223, 2606",\
            "5195, 5351, 5798, 6754, 8137",\
            "1.402e+04, 1.466e+04, 1.65e+04, 2.038e+04, 2.594e+04",\
            "2.911e+04, 3.175e+04, 3.923e+04, 5.497e+04, 7.731e+04",\
            "1.154e+04, 2.182e+04, 5.129e+04, 1.141e+05, 2.036e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "145.5, 151, 175.5, 295.1, 879.6",\
            "603.5, 622.7, 672.7, 748.5, 1092",\
            "2375, 2437, 2598, 2843, 3021",\
            "1.012e+04, 1.032e+04, 1.082e+04, 1.158e+04, 1.215e+04",\
            "4.309e+04, 4.369e+04, 4.516e+04, 4.736e+04, 4.899e+04",\
            "1.734e+05, 1.763e+05, 1.831e+05, 1.92e+05, 1.974e+05" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006486, 0.00649, 0.006518, 0.006563, 0.0066",\
            "0.006396, 0.006416, 0.00643, 0.006488, 0.006539",\
            "0.006357, 0.006338, 0.006385, 0.006425, 0.006477",\
            "0.006271, 0.006269, 0.00631, 0.006351, 0.006393",\
            "0.006189, 0.006199, 0.006205, 0.006249, 0.006315",\
            "0.006176, 0.006168, 0.006142, 0.006161, 0.006217" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.00108, -0.001079, -0.001074, -0.001071, -0.001071",\
            "-0.001101, -0.001096, -0.001088, -0.00108, -0.001073",\
            "-0.001152, -0.001143, -0.001123, -0.001099, -0.001085",\
            "-0.001226, -0.001217, -0.001193, -0.00115, -0.001111",\
            "-0.001285, -0.00128, -0.001264, -0.001225, -0.001167",\
            "-0.001234, -0.001242, -0.001261, -0.001284, -0.001289" );
        }
      }
    }
  }
  cell (ulvb_lean__inv_4) {
    area : 16.4220;
    cell_footprint : "inv";
    cell_leakage_power : 1.6e-05;
    leakage_power () {
      when : "!A";
      value : 2.186e-05;
    }
    leakage_power () {
      when : "A";
      value : 1.015e-05;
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
      capacitance : 0.007977;
      rise_capacitance : 0.008507;
      fall_capacitance : 0.007447;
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
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5160, 7502, 1.618e+04, 5.066e+04, 1.884e+05",\
            "6735, 9074, 1.775e+04, 5.225e+04, 1.9e+05",\
            "1.273e+04, 1.506e+04, 2.373e+04, 5.823e+04, 1.96e+05",\
            "3.749e+04, 3.982e+04, 4.848e+04, 8.297e+04, 2.207e+05",\
            "1.25e+05, 1.327e+05, 1.475e+05, 1.822e+05, 3.199e+05",\
            "4.021e+05, 4.327e+05, 4.92e+05, 5.754e+05, 7.17e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7916, 1.256e+04, 2.994e+04, 9.951e+04, 3.778e+05",\
            "7914, 1.255e+04, 2.994e+04, 9.952e+04, 3.778e+05",\
            "7916, 1.255e+04, 2.994e+04, 9.95e+04, 3.778e+05",\
            "1.08e+04, 1.438e+04, 3.023e+04, 9.954e+04, 3.777e+05",\
            "3.949e+04, 4.07e+04, 4.687e+04, 1.028e+05, 3.778e+05",\
            "1.609e+05, 1.659e+05, 1.721e+05, 1.857e+05, 3.944e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "572.8, 603.8, 679.1, 969.5, 2131",\
            "1844, 1970, 2223, 2606, 3767",\
            "5314, 5797, 6754, 8137, 9764",\
            "1.451e+04, 1.649e+04, 2.038e+04, 2.594e+04, 3.223e+04",\
            "3.111e+04, 3.922e+04, 5.497e+04, 7.731e+04, 1.025e+05",\
            "1.929e+04, 5.126e+04, 1.141e+05, 2.036e+05, 3.044e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "149.5, 175.3, 294.9, 879.5, 3339",\
            "617.6, 672.3, 748.2, 1092, 3344",\
            "2420, 2596, 2842, 3021, 4193",\
            "1.027e+04, 1.081e+04, 1.158e+04, 1.215e+04, 1.239e+04",\
            "4.352e+04, 4.513e+04, 4.734e+04, 4.898e+04, 4.97e+04",\
            "1.756e+05, 1.83e+05, 1.92e+05, 1.974e+05, 1.995e+05" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001632, 0.001636, 0.001651, 0.001664, 0.001674",\
            "0.001612, 0.001623, 0.001634, 0.001651, 0.001668",\
            "0.001593, 0.001601, 0.001614, 0.001634, 0.001653",\
            "0.001578, 0.001585, 0.0016, 0.001616, 0.001639",\
            "0.001559, 0.001566, 0.001579, 0.001596, 0.001618",\
            "0.001565, 0.001563, 0.001564, 0.001587, 0.001608" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0002819, -0.0002807, -0.0002801, -0.00028, -0.0002809",\
            "-0.0002895, -0.0002872, -0.0002852, -0.0002833, -0.0002829",\
            "-0.0002994, -0.000294, -0.000288, -0.0002844, -0.0002822",\
            "-0.0003188, -0.0003123, -0.0003014, -0.0002915, -0.0002874",\
            "-0.00033, -0.0003255, -0.0003159, -0.0003019, -0.0002916",\
            "-0.0003147, -0.0003177, -0.0003209, -0.0003174, -0.000306" );
        }
      }
    }
  }
  cell (ulvb_lean__tie_hi) {
    area : 9.3840;
    cell_footprint : "tie_hi";
    cell_leakage_power : -8.782e-07;
    leakage_power () {
      value : -8.782e-07;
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
    cell_leakage_power : 6.83e-07;
    leakage_power () {
      value : 6.83e-07;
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
