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
            "1336, 1540, 2299, 5335, 1.761e+04",\
            "2853, 3015, 3622, 6046, 1.584e+04",\
            "7862, 8006, 8520, 1.062e+04, 1.915e+04",\
            "2.273e+04, 2.314e+04, 2.415e+04, 2.627e+04, 3.417e+04",\
            "5.852e+04, 5.975e+04, 6.286e+04, 6.915e+04, 7.896e+04",\
            "1.12e+05, 1.153e+05, 1.239e+05, 1.432e+05, 1.774e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1212, 1746, 3741, 1.18e+04, 4.5e+04",\
            "976.2, 1397, 2986, 9384, 3.566e+04",\
            "1062, 1379, 2663, 8140, 3.094e+04",\
            "2796, 3134, 3995, 8241, 2.974e+04",\
            "8838, 9887, 1.257e+04, 1.671e+04, 3.525e+04",\
            "2.674e+04, 2.936e+04, 3.759e+04, 5.515e+04, 8.075e+04" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.85e+04, 3.97e+04, 4.232e+04, 4.647e+04, 5.162e+04",\
            "3.926e+04, 4.045e+04, 4.306e+04, 4.719e+04, 5.231e+04",\
            "4.375e+04, 4.493e+04, 4.751e+04, 5.16e+04, 5.664e+04",\
            "6.692e+04, 6.809e+04, 7.063e+04, 7.465e+04, 7.961e+04",\
            "1.65e+05, 1.661e+05, 1.687e+05, 1.726e+05, 1.775e+05",\
            "5.338e+05, 5.367e+05, 5.431e+05, 5.521e+05, 5.617e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.302e+04, 1.345e+04, 1.432e+04, 1.546e+04, 1.675e+04",\
            "1.3e+04, 1.342e+04, 1.426e+04, 1.541e+04, 1.667e+04",\
            "1.292e+04, 1.333e+04, 1.412e+04, 1.519e+04, 1.643e+04",\
            "1.277e+04, 1.315e+04, 1.39e+04, 1.493e+04, 1.608e+04",\
            "1.278e+04, 1.317e+04, 1.39e+04, 1.488e+04, 1.592e+04",\
            "3.695e+04, 3.64e+04, 3.516e+04, 3.303e+04, 3.108e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00523, 0.005231, 0.005234, 0.005223, 0.005221",\
            "0.005239, 0.005241, 0.005228, 0.005239, 0.005234",\
            "0.005255, 0.005241, 0.005246, 0.005248, 0.005245",\
            "0.005253, 0.005243, 0.005256, 0.005244, 0.005237",\
            "0.005241, 0.005241, 0.005238, 0.005239, 0.005229",\
            "0.00522, 0.005226, 0.00522, 0.005209, 0.005196" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008867, 0.008875, 0.008891, 0.008905, 0.008906",\
            "0.008849, 0.008859, 0.008875, 0.008885, 0.008887",\
            "0.008831, 0.00884, 0.00886, 0.008873, 0.008877",\
            "0.008834, 0.008851, 0.00886, 0.008874, 0.008884",\
            "0.008841, 0.008849, 0.008864, 0.008881, 0.0089",\
            "0.008903, 0.008897, 0.008883, 0.008883, 0.008897" );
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
            "3310, 4224, 7620, 2.126e+04, 7.584e+04",\
            "4693, 5526, 8646, 2.109e+04, 7.089e+04",\
            "9519, 1.028e+04, 1.31e+04, 2.447e+04, 6.996e+04",\
            "2.515e+04, 2.583e+04, 2.806e+04, 3.751e+04, 7.867e+04",\
            "6.51e+04, 6.664e+04, 7.069e+04, 7.99e+04, 1.11e+05",\
            "1.344e+05, 1.38e+05, 1.474e+05, 1.686e+05, 2.085e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5475, 7847, 1.675e+04, 5.238e+04, 1.951e+05",\
            "4996, 7158, 1.527e+04, 4.775e+04, 1.778e+05",\
            "4515, 6493, 1.392e+04, 4.358e+04, 1.623e+05",\
            "4538, 5906, 1.178e+04, 3.837e+04, 1.464e+05",\
            "1.01e+04, 1.175e+04, 1.623e+04, 3.31e+04, 1.233e+05",\
            "2.76e+04, 3.06e+04, 3.966e+04, 6.099e+04, 1.17e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.021e+04, 6.204e+04, 6.604e+04, 7.243e+04, 8.052e+04",\
            "6.08e+04, 6.261e+04, 6.656e+04, 7.287e+04, 8.088e+04",\
            "6.5e+04, 6.678e+04, 7.064e+04, 7.68e+04, 8.455e+04",\
            "8.81e+04, 8.985e+04, 9.364e+04, 9.968e+04, 1.073e+05",\
            "1.86e+05, 1.877e+05, 1.915e+05, 1.974e+05, 2.048e+05",\
            "5.757e+05, 5.785e+05, 5.84e+05, 5.92e+05, 6.007e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.075e+04, 2.137e+04, 2.274e+04, 2.487e+04, 2.78e+04",\
            "2.063e+04, 2.123e+04, 2.256e+04, 2.461e+04, 2.741e+04",\
            "2.032e+04, 2.09e+04, 2.215e+04, 2.4e+04, 2.653e+04",\
            "2.01e+04, 2.064e+04, 2.175e+04, 2.349e+04, 2.598e+04",\
            "2.003e+04, 2.055e+04, 2.156e+04, 2.307e+04, 2.528e+04",\
            "3.729e+04, 3.615e+04, 3.431e+04, 3.107e+04, 2.979e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005247, 0.005241, 0.005242, 0.005253, 0.005255",\
            "0.005253, 0.005253, 0.005244, 0.005237, 0.005238",\
            "0.005245, 0.005252, 0.005252, 0.005251, 0.005252",\
            "0.005237, 0.005239, 0.005243, 0.005244, 0.005246",\
            "0.005245, 0.005252, 0.005254, 0.005277, 0.005272",\
            "0.005221, 0.005224, 0.005234, 0.005255, 0.005279" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00929, 0.009303, 0.009316, 0.009323, 0.009317",\
            "0.009265, 0.009265, 0.009286, 0.009292, 0.009287",\
            "0.009251, 0.009255, 0.009279, 0.009287, 0.009289",\
            "0.009221, 0.009232, 0.009246, 0.009266, 0.009275",\
            "0.009233, 0.009249, 0.009264, 0.009284, 0.009293",\
            "0.009226, 0.009231, 0.009236, 0.009253, 0.009272" );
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
            "5166, 6338, 1.069e+04, 2.795e+04, 9.682e+04",\
            "6720, 7893, 1.224e+04, 2.951e+04, 9.84e+04",\
            "1.167e+04, 1.284e+04, 1.719e+04, 3.446e+04, 1.034e+05",\
            "2.744e+04, 2.859e+04, 3.288e+04, 5.007e+04, 1.189e+05",\
            "7.083e+04, 7.207e+04, 7.646e+04, 9.348e+04, 1.619e+05",\
            "1.61e+05, 1.634e+05, 1.701e+05, 1.89e+05, 2.571e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7372, 9690, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7372, 9690, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7376, 9694, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7653, 9913, 1.85e+04, 5.319e+04, 1.923e+05",\
            "1.042e+04, 1.244e+04, 2.038e+04, 5.401e+04, 1.924e+05",\
            "2.741e+04, 2.925e+04, 3.523e+04, 6.401e+04, 1.963e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.474e+04, 3.569e+04, 3.803e+04, 4.224e+04, 4.795e+04",\
            "3.629e+04, 3.724e+04, 3.957e+04, 4.379e+04, 4.95e+04",\
            "4.225e+04, 4.321e+04, 4.554e+04, 4.975e+04, 5.546e+04",\
            "6.697e+04, 6.791e+04, 7.025e+04, 7.447e+04, 8.019e+04",\
            "1.661e+05, 1.671e+05, 1.694e+05, 1.736e+05, 1.794e+05",\
            "5.398e+05, 5.422e+05, 5.477e+05, 5.567e+05, 5.672e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.106e+04, 1.154e+04, 1.25e+04, 1.4e+04, 1.58e+04",\
            "1.107e+04, 1.153e+04, 1.252e+04, 1.399e+04, 1.581e+04",\
            "1.114e+04, 1.152e+04, 1.251e+04, 1.404e+04, 1.587e+04",\
            "1.108e+04, 1.152e+04, 1.252e+04, 1.4e+04, 1.581e+04",\
            "1.122e+04, 1.168e+04, 1.262e+04, 1.405e+04, 1.585e+04",\
            "3.09e+04, 3.081e+04, 3.101e+04, 3.006e+04, 2.843e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003115, 0.003124, 0.003135, 0.003159, 0.003189",\
            "0.003102, 0.003103, 0.003114, 0.003144, 0.003174",\
            "0.003055, 0.003062, 0.003073, 0.003106, 0.003146",\
            "0.003016, 0.003011, 0.003039, 0.003063, 0.003109",\
            "0.002989, 0.002988, 0.003006, 0.003037, 0.003082",\
            "0.00295, 0.002963, 0.002969, 0.002999, 0.003038" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00376, 0.003768, 0.003787, 0.003803, 0.003807",\
            "0.003759, 0.003766, 0.003785, 0.003804, 0.00381",\
            "0.003741, 0.003751, 0.003764, 0.003787, 0.003791",\
            "0.003739, 0.003749, 0.003761, 0.003782, 0.003791",\
            "0.003707, 0.003711, 0.003725, 0.00375, 0.003767",\
            "0.00369, 0.003695, 0.003704, 0.003718, 0.003749" );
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
            "5198, 5788, 7977, 1.664e+04, 5.11e+04",\
            "6780, 7368, 9554, 1.822e+04, 5.269e+04",\
            "1.233e+04, 1.292e+04, 1.511e+04, 2.377e+04, 5.825e+04",\
            "3.07e+04, 3.128e+04, 3.344e+04, 4.202e+04, 7.646e+04",\
            "8.45e+04, 8.515e+04, 8.741e+04, 9.6e+04, 1.301e+05",\
            "2.161e+05, 2.175e+05, 2.215e+05, 2.325e+05, 2.674e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6973, 8134, 1.248e+04, 2.987e+04, 9.943e+04",\
            "6975, 8134, 1.248e+04, 2.987e+04, 9.944e+04",\
            "6976, 8136, 1.248e+04, 2.987e+04, 9.943e+04",\
            "7222, 8350, 1.262e+04, 2.992e+04, 9.942e+04",\
            "9932, 1.094e+04, 1.483e+04, 3.119e+04, 9.98e+04",\
            "2.681e+04, 2.749e+04, 3.024e+04, 4.362e+04, 1.063e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.521e+04, 2.558e+04, 2.666e+04, 2.901e+04, 3.262e+04",\
            "2.678e+04, 2.716e+04, 2.823e+04, 3.059e+04, 3.419e+04",\
            "3.278e+04, 3.315e+04, 3.423e+04, 3.658e+04, 4.018e+04",\
            "5.751e+04, 5.788e+04, 5.896e+04, 6.131e+04, 6.492e+04",\
            "1.567e+05, 1.57e+05, 1.581e+05, 1.605e+05, 1.641e+05",\
            "5.135e+05, 5.149e+05, 5.187e+05, 5.261e+05, 5.36e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7595, 7789, 8286, 9237, 1.048e+04",\
            "7591, 7782, 8311, 9239, 1.047e+04",\
            "7628, 7788, 8331, 9275, 1.049e+04",\
            "7609, 7797, 8300, 9247, 1.046e+04",\
            "7892, 8035, 8546, 9429, 1.05e+04",\
            "3.108e+04, 3.081e+04, 3.035e+04, 3.028e+04, 2.873e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005974, 0.00598, 0.006007, 0.006031, 0.006059",\
            "0.005924, 0.005945, 0.005958, 0.006014, 0.006046",\
            "0.005831, 0.005838, 0.00586, 0.005902, 0.005956",\
            "0.005742, 0.005751, 0.005777, 0.005815, 0.005873",\
            "0.005614, 0.00562, 0.005632, 0.00567, 0.005728",\
            "0.005373, 0.005361, 0.005389, 0.005424, 0.005471" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00802, 0.008027, 0.008052, 0.008087, 0.008107",\
            "0.008006, 0.00801, 0.00804, 0.008079, 0.008086",\
            "0.007964, 0.007976, 0.008003, 0.008032, 0.008056",\
            "0.00791, 0.007906, 0.007927, 0.007961, 0.007998",\
            "0.007804, 0.00781, 0.007838, 0.007868, 0.007914",\
            "0.007689, 0.007695, 0.007703, 0.007741, 0.007777" );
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
            "4721, 5311, 7505, 1.618e+04, 5.067e+04",\
            "6298, 6887, 9078, 1.775e+04, 5.225e+04",\
            "1.229e+04, 1.288e+04, 1.507e+04, 2.374e+04, 5.823e+04",\
            "3.703e+04, 3.764e+04, 3.982e+04, 4.848e+04, 8.297e+04",\
            "1.231e+05, 1.256e+05, 1.327e+05, 1.475e+05, 1.822e+05",\
            "3.946e+05, 4.046e+05, 4.328e+05, 4.92e+05, 5.754e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7058, 8218, 1.257e+04, 2.996e+04, 9.952e+04",\
            "7059, 8220, 1.256e+04, 2.996e+04, 9.953e+04",\
            "7060, 8220, 1.257e+04, 2.996e+04, 9.952e+04",\
            "1.021e+04, 1.1e+04, 1.436e+04, 3.021e+04, 9.952e+04",\
            "3.918e+04, 3.96e+04, 4.071e+04, 4.678e+04, 1.028e+05",\
            "1.594e+05, 1.614e+05, 1.659e+05, 1.721e+05, 1.842e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "565.4, 575.2, 603.8, 679.1, 969.4",\
            "1814, 1854, 1970, 2223, 2605",\
            "5195, 5351, 5798, 6754, 8137",\
            "1.402e+04, 1.466e+04, 1.65e+04, 2.038e+04, 2.594e+04",\
            "2.911e+04, 3.175e+04, 3.923e+04, 5.497e+04, 7.731e+04",\
            "1.153e+04, 2.181e+04, 5.129e+04, 1.141e+05, 2.036e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "145.5, 151, 174.5, 294.8, 879.1",\
            "603.5, 622.7, 672.7, 748.5, 1090",\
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
            "0.006498, 0.0065, 0.006529, 0.006574, 0.006615",\
            "0.006415, 0.006429, 0.006463, 0.006505, 0.006559",\
            "0.00635, 0.00634, 0.006379, 0.006418, 0.006486",\
            "0.006253, 0.006277, 0.006291, 0.006333, 0.006384",\
            "0.006199, 0.006212, 0.00622, 0.006252, 0.006288",\
            "0.006172, 0.006172, 0.006166, 0.006151, 0.00614" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.00108, -0.001078, -0.001076, -0.001076, -0.001078",\
            "-0.001091, -0.001086, -0.001078, -0.00107, -0.001067",\
            "-0.001153, -0.001144, -0.001125, -0.001101, -0.001086",\
            "-0.001226, -0.001218, -0.001194, -0.00115, -0.001111",\
            "-0.001287, -0.001282, -0.001266, -0.001227, -0.001169",\
            "-0.00123, -0.001236, -0.001256, -0.001279, -0.001284" );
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
            "5161, 7502, 1.618e+04, 5.066e+04, 1.884e+05",\
            "6737, 9075, 1.775e+04, 5.225e+04, 1.9e+05",\
            "1.273e+04, 1.507e+04, 2.374e+04, 5.823e+04, 1.96e+05",\
            "3.749e+04, 3.982e+04, 4.848e+04, 8.297e+04, 2.207e+05",\
            "1.25e+05, 1.327e+05, 1.475e+05, 1.822e+05, 3.199e+05",\
            "4.021e+05, 4.327e+05, 4.92e+05, 5.754e+05, 7.17e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7916, 1.255e+04, 2.994e+04, 9.951e+04, 3.778e+05",\
            "7917, 1.255e+04, 2.994e+04, 9.952e+04, 3.778e+05",\
            "7918, 1.256e+04, 2.995e+04, 9.951e+04, 3.778e+05",\
            "1.078e+04, 1.435e+04, 3.02e+04, 9.951e+04, 3.777e+05",\
            "3.949e+04, 4.07e+04, 4.677e+04, 1.028e+05, 3.777e+05",\
            "1.609e+05, 1.659e+05, 1.721e+05, 1.841e+05, 3.943e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "572.8, 603.8, 679.1, 969.4, 2131",\
            "1844, 1970, 2223, 2605, 3766",\
            "5314, 5797, 6754, 8137, 9764",\
            "1.451e+04, 1.649e+04, 2.038e+04, 2.594e+04, 3.223e+04",\
            "3.111e+04, 3.922e+04, 5.497e+04, 7.731e+04, 1.025e+05",\
            "1.929e+04, 5.126e+04, 1.141e+05, 2.036e+05, 3.044e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "149.5, 174.4, 294.7, 879, 3339",\
            "617.6, 672.3, 748.2, 1090, 3343",\
            "2420, 2596, 2842, 3021, 4189",\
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
            "0.00163, 0.001635, 0.001651, 0.001664, 0.001673",\
            "0.001615, 0.001624, 0.001636, 0.001655, 0.001669",\
            "0.001597, 0.001607, 0.001619, 0.001637, 0.001656",\
            "0.001581, 0.001586, 0.001599, 0.001617, 0.001639",\
            "0.001567, 0.001572, 0.001582, 0.001597, 0.001619",\
            "0.001566, 0.00156, 0.001561, 0.001564, 0.001574" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0002849, -0.0002844, -0.0002843, -0.0002846, -0.0002842",\
            "-0.0002872, -0.0002849, -0.0002828, -0.0002819, -0.0002822",\
            "-0.0003029, -0.0002975, -0.0002915, -0.0002879, -0.000287",\
            "-0.0003142, -0.0003077, -0.0002969, -0.000287, -0.0002828",\
            "-0.0003279, -0.0003234, -0.0003138, -0.0002999, -0.0002895",\
            "-0.0003195, -0.0003228, -0.0003258, -0.0003224, -0.000311" );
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
