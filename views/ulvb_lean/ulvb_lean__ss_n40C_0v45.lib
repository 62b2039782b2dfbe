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
      rise_capacitance : 0.008998;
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
            "1337, 1540, 2299, 5334, 1.763e+04",\
            "2852, 3014, 3619, 6044, 1.583e+04",\
            "7862, 8005, 8520, 1.062e+04, 1.914e+04",\
            "2.273e+04, 2.314e+04, 2.415e+04, 2.626e+04, 3.415e+04",\
            "5.852e+04, 5.975e+04, 6.286e+04, 6.915e+04, 7.895e+04",\
            "1.12e+05, 1.153e+05, 1.239e+05, 1.432e+05, 1.774e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1215, 1746, 3741, 1.179e+04, 4.504e+04",\
            "973.9, 1394, 2978, 9380, 3.563e+04",\
            "1060, 1375, 2659, 8134, 3.092e+04",\
            "2791, 3109, 3981, 8214, 2.968e+04",\
            "8735, 9885, 1.25e+04, 1.669e+04, 3.518e+04",\
            "2.666e+04, 2.929e+04, 3.734e+04, 5.508e+04, 8.06e+04" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.85e+04, 3.97e+04, 4.232e+04, 4.647e+04, 5.162e+04",\
            "3.926e+04, 4.045e+04, 4.306e+04, 4.72e+04, 5.231e+04",\
            "4.375e+04, 4.494e+04, 4.751e+04, 5.16e+04, 5.665e+04",\
            "6.693e+04, 6.809e+04, 7.063e+04, 7.466e+04, 7.962e+04",\
            "1.65e+05, 1.661e+05, 1.687e+05, 1.726e+05, 1.775e+05",\
            "5.338e+05, 5.368e+05, 5.431e+05, 5.521e+05, 5.617e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.3e+04, 1.345e+04, 1.431e+04, 1.548e+04, 1.675e+04",\
            "1.301e+04, 1.343e+04, 1.427e+04, 1.54e+04, 1.665e+04",\
            "1.294e+04, 1.332e+04, 1.412e+04, 1.521e+04, 1.644e+04",\
            "1.277e+04, 1.316e+04, 1.391e+04, 1.494e+04, 1.61e+04",\
            "1.276e+04, 1.313e+04, 1.383e+04, 1.479e+04, 1.588e+04",\
            "3.672e+04, 3.625e+04, 3.503e+04, 3.291e+04, 3.053e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005232, 0.005224, 0.00524, 0.005227, 0.005221",\
            "0.005248, 0.00523, 0.005231, 0.005233, 0.005228",\
            "0.005258, 0.005259, 0.005259, 0.005254, 0.005253",\
            "0.00526, 0.005257, 0.005248, 0.00526, 0.005246",\
            "0.005249, 0.00524, 0.005237, 0.005242, 0.005227",\
            "0.005214, 0.005214, 0.005215, 0.005209, 0.005193" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008871, 0.008884, 0.008897, 0.008905, 0.008907",\
            "0.008851, 0.008856, 0.008877, 0.008883, 0.008883",\
            "0.00882, 0.00883, 0.008849, 0.008864, 0.008863",\
            "0.008826, 0.008835, 0.008851, 0.008868, 0.008873",\
            "0.00885, 0.008859, 0.008873, 0.00889, 0.008904",\
            "0.00891, 0.008897, 0.008882, 0.008879, 0.008896" );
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
      fall_capacitance : 0.009302;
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
            "3304, 4216, 7597, 2.119e+04, 7.557e+04",\
            "4687, 5519, 8627, 2.103e+04, 7.068e+04",\
            "9509, 1.027e+04, 1.308e+04, 2.441e+04, 6.975e+04",\
            "2.514e+04, 2.582e+04, 2.805e+04, 3.746e+04, 7.846e+04",\
            "6.51e+04, 6.663e+04, 7.068e+04, 7.987e+04, 1.109e+05",\
            "1.344e+05, 1.379e+05, 1.473e+05, 1.685e+05, 2.084e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5460, 7822, 1.669e+04, 5.218e+04, 1.944e+05",\
            "4979, 7137, 1.522e+04, 4.759e+04, 1.773e+05",\
            "4496, 6466, 1.387e+04, 4.342e+04, 1.617e+05",\
            "4520, 5883, 1.175e+04, 3.823e+04, 1.458e+05",\
            "1.009e+04, 1.173e+04, 1.618e+04, 3.301e+04, 1.23e+05",\
            "2.736e+04, 3.05e+04, 3.953e+04, 6.09e+04, 1.167e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6.021e+04, 6.205e+04, 6.604e+04, 7.243e+04, 8.052e+04",\
            "6.081e+04, 6.262e+04, 6.658e+04, 7.289e+04, 8.088e+04",\
            "6.501e+04, 6.678e+04, 7.064e+04, 7.679e+04, 8.457e+04",\
            "8.812e+04, 8.987e+04, 9.367e+04, 9.972e+04, 1.073e+05",\
            "1.86e+05, 1.877e+05, 1.915e+05, 1.974e+05, 2.048e+05",\
            "5.757e+05, 5.785e+05, 5.841e+05, 5.919e+05, 6.005e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.075e+04, 2.138e+04, 2.276e+04, 2.49e+04, 2.778e+04",\
            "2.064e+04, 2.126e+04, 2.256e+04, 2.461e+04, 2.738e+04",\
            "2.033e+04, 2.093e+04, 2.212e+04, 2.397e+04, 2.658e+04",\
            "2.013e+04, 2.066e+04, 2.178e+04, 2.353e+04, 2.617e+04",\
            "2.003e+04, 2.052e+04, 2.153e+04, 2.307e+04, 2.529e+04",\
            "3.71e+04, 3.598e+04, 3.354e+04, 3.069e+04, 2.93e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005259, 0.005256, 0.005255, 0.005253, 0.005261",\
            "0.005251, 0.00525, 0.005248, 0.005244, 0.005252",\
            "0.005265, 0.005273, 0.005262, 0.005261, 0.005269",\
            "0.005257, 0.005253, 0.005258, 0.005255, 0.005263",\
            "0.005234, 0.005236, 0.005242, 0.005244, 0.005247",\
            "0.005228, 0.005229, 0.005233, 0.005249, 0.005275" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009302, 0.009308, 0.00932, 0.009312, 0.009319",\
            "0.009265, 0.009274, 0.00928, 0.009298, 0.00929",\
            "0.009245, 0.00925, 0.009271, 0.009285, 0.009291",\
            "0.009229, 0.009236, 0.009246, 0.009271, 0.009277",\
            "0.009237, 0.009239, 0.009248, 0.009263, 0.00928",\
            "0.009229, 0.009241, 0.009246, 0.009264, 0.009277" );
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
            "6721, 7893, 1.224e+04, 2.951e+04, 9.84e+04",\
            "1.167e+04, 1.284e+04, 1.719e+04, 3.446e+04, 1.034e+05",\
            "2.744e+04, 2.859e+04, 3.288e+04, 5.007e+04, 1.189e+05",\
            "7.082e+04, 7.207e+04, 7.645e+04, 9.348e+04, 1.619e+05",\
            "1.61e+05, 1.634e+05, 1.701e+05, 1.89e+05, 2.571e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7372, 9690, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7372, 9691, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7377, 9695, 1.839e+04, 5.316e+04, 1.923e+05",\
            "7655, 9917, 1.85e+04, 5.319e+04, 1.923e+05",\
            "1.04e+04, 1.241e+04, 2.037e+04, 5.401e+04, 1.924e+05",\
            "2.738e+04, 2.884e+04, 3.487e+04, 6.386e+04, 1.963e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.474e+04, 3.569e+04, 3.803e+04, 4.224e+04, 4.796e+04",\
            "3.629e+04, 3.724e+04, 3.957e+04, 4.379e+04, 4.95e+04",\
            "4.225e+04, 4.321e+04, 4.554e+04, 4.975e+04, 5.546e+04",\
            "6.697e+04, 6.792e+04, 7.025e+04, 7.447e+04, 8.019e+04",\
            "1.661e+05, 1.671e+05, 1.694e+05, 1.737e+05, 1.794e+05",\
            "5.398e+05, 5.422e+05, 5.478e+05, 5.567e+05, 5.672e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.107e+04, 1.153e+04, 1.251e+04, 1.4e+04, 1.582e+04",\
            "1.107e+04, 1.152e+04, 1.253e+04, 1.401e+04, 1.581e+04",\
            "1.112e+04, 1.152e+04, 1.251e+04, 1.407e+04, 1.588e+04",\
            "1.108e+04, 1.152e+04, 1.252e+04, 1.4e+04, 1.581e+04",\
            "1.12e+04, 1.165e+04, 1.259e+04, 1.404e+04, 1.581e+04",\
            "3.083e+04, 3.076e+04, 3.044e+04, 2.966e+04, 2.827e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003124, 0.003132, 0.003146, 0.00316, 0.003195",\
            "0.003083, 0.003087, 0.003113, 0.003135, 0.003162",\
            "0.003051, 0.003056, 0.003076, 0.003105, 0.003139",\
            "0.003025, 0.003024, 0.003046, 0.003069, 0.003118",\
            "0.002981, 0.002993, 0.003004, 0.003034, 0.003078",\
            "0.00295, 0.002955, 0.002971, 0.002998, 0.003031" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003765, 0.003776, 0.003794, 0.003815, 0.003815",\
            "0.003747, 0.003754, 0.00377, 0.003789, 0.003796",\
            "0.003748, 0.003759, 0.003776, 0.003797, 0.003805",\
            "0.00373, 0.003737, 0.003751, 0.003772, 0.003784",\
            "0.003712, 0.00372, 0.003733, 0.003753, 0.00377",\
            "0.003694, 0.003695, 0.003707, 0.003727, 0.003744" );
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
            "5198, 5788, 7976, 1.664e+04, 5.11e+04",\
            "6781, 7369, 9554, 1.822e+04, 5.269e+04",\
            "1.233e+04, 1.292e+04, 1.511e+04, 2.377e+04, 5.825e+04",\
            "3.07e+04, 3.128e+04, 3.343e+04, 4.202e+04, 7.645e+04",\
            "8.45e+04, 8.514e+04, 8.74e+04, 9.6e+04, 1.301e+05",\
            "2.161e+05, 2.175e+05, 2.215e+05, 2.325e+05, 2.674e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6973, 8133, 1.248e+04, 2.987e+04, 9.944e+04",\
            "6975, 8133, 1.248e+04, 2.987e+04, 9.944e+04",\
            "6977, 8137, 1.248e+04, 2.987e+04, 9.943e+04",\
            "7223, 8352, 1.262e+04, 2.992e+04, 9.944e+04",\
            "9905, 1.091e+04, 1.479e+04, 3.119e+04, 9.98e+04",\
            "2.662e+04, 2.728e+04, 3.011e+04, 4.335e+04, 1.062e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.521e+04, 2.558e+04, 2.666e+04, 2.901e+04, 3.262e+04",\
            "2.678e+04, 2.716e+04, 2.823e+04, 3.059e+04, 3.419e+04",\
            "3.278e+04, 3.315e+04, 3.423e+04, 3.658e+04, 4.018e+04",\
            "5.751e+04, 5.788e+04, 5.896e+04, 6.132e+04, 6.493e+04",\
            "1.567e+05, 1.57e+05, 1.581e+05, 1.605e+05, 1.641e+05",\
            "5.136e+05, 5.149e+05, 5.187e+05, 5.262e+05, 5.362e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7596, 7780, 8287, 9233, 1.048e+04",\
            "7597, 7781, 8309, 9236, 1.047e+04",\
            "7629, 7789, 8329, 9277, 1.051e+04",\
            "7610, 7798, 8303, 9249, 1.046e+04",\
            "7869, 8021, 8472, 9347, 1.049e+04",\
            "3.031e+04, 3.053e+04, 3.025e+04, 2.973e+04, 2.855e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.005946, 0.005962, 0.005984, 0.006008, 0.006045",\
            "0.005933, 0.005943, 0.005951, 0.006, 0.006028",\
            "0.005864, 0.005843, 0.005882, 0.005919, 0.005968",\
            "0.00574, 0.005747, 0.005774, 0.005816, 0.005864",\
            "0.005605, 0.005604, 0.005624, 0.005677, 0.005699",\
            "0.005361, 0.005371, 0.005386, 0.005427, 0.005461" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.008021, 0.008026, 0.008049, 0.008086, 0.008093",\
            "0.007978, 0.007987, 0.008007, 0.008055, 0.008062",\
            "0.007969, 0.00798, 0.008001, 0.008035, 0.008058",\
            "0.007892, 0.007904, 0.007926, 0.007961, 0.007985",\
            "0.007805, 0.007808, 0.007833, 0.00787, 0.007907",\
            "0.007683, 0.007685, 0.007705, 0.007735, 0.007772" );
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
            "7061, 8219, 1.256e+04, 2.996e+04, 9.952e+04",\
            "7061, 8221, 1.257e+04, 2.996e+04, 9.952e+04",\
            "1.021e+04, 1.1e+04, 1.437e+04, 3.021e+04, 9.953e+04",\
            "3.918e+04, 3.96e+04, 4.07e+04, 4.678e+04, 1.028e+05",\
            "1.594e+05, 1.613e+05, 1.659e+05, 1.721e+05, 1.842e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "565.4, 575.2, 603.8, 679.1, 969.4",\
            "1814, 1854, 1970, 2223, 2605",\
            "5195, 5351, 5797, 6754, 8137",\
            "1.402e+04, 1.466e+04, 1.649e+04, 2.038e+04, 2.593e+04",\
            "2.91e+04, 3.174e+04, 3.922e+04, 5.497e+04, 7.731e+04",\
            "1.149e+04, 2.176e+04, 5.126e+04, 1.141e+05, 2.036e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "145.4, 150.9, 174.5, 294.8, 879.1",\
            "603.3, 622.8, 672.6, 748.2, 1090",\
            "2374, 2437, 2597, 2843, 3020",\
            "1.012e+04, 1.032e+04, 1.082e+04, 1.158e+04, 1.215e+04",\
            "4.308e+04, 4.368e+04, 4.515e+04, 4.734e+04, 4.897e+04",\
            "1.734e+05, 1.763e+05, 1.831e+05, 1.92e+05, 1.974e+05" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006486, 0.006494, 0.006533, 0.006576, 0.006618",\
            "0.00642, 0.006446, 0.006458, 0.006509, 0.006558",\
            "0.006334, 0.00634, 0.006365, 0.00642, 0.006478",\
            "0.006264, 0.006277, 0.006293, 0.006345, 0.006399",\
            "0.006173, 0.006184, 0.006209, 0.006229, 0.006276",\
            "0.006178, 0.006171, 0.006175, 0.006145, 0.006153" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.001071, -0.00107, -0.001068, -0.001067, -0.001068",\
            "-0.001097, -0.001093, -0.001085, -0.001077, -0.001074",\
            "-0.001158, -0.00115, -0.001131, -0.001106, -0.001092",\
            "-0.001229, -0.001221, -0.001197, -0.001153, -0.001114",\
            "-0.001286, -0.001281, -0.001265, -0.001226, -0.001167",\
            "-0.001236, -0.001243, -0.001262, -0.001283, -0.001287" );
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
      rise_capacitance : 0.008508;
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
            "3.749e+04, 3.982e+04, 4.847e+04, 8.296e+04, 2.207e+05",\
            "1.25e+05, 1.327e+05, 1.475e+05, 1.822e+05, 3.199e+05",\
            "4.021e+05, 4.327e+05, 4.919e+05, 5.754e+05, 7.169e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7916, 1.256e+04, 2.994e+04, 9.951e+04, 3.778e+05",\
            "7916, 1.255e+04, 2.994e+04, 9.951e+04, 3.778e+05",\
            "7920, 1.256e+04, 2.995e+04, 9.95e+04, 3.778e+05",\
            "1.079e+04, 1.435e+04, 3.02e+04, 9.952e+04, 3.777e+05",\
            "3.948e+04, 4.069e+04, 4.677e+04, 1.028e+05, 3.777e+05",\
            "1.608e+05, 1.658e+05, 1.721e+05, 1.841e+05, 3.943e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "572.8, 603.8, 679.1, 969.3, 2131",\
            "1844, 1970, 2223, 2605, 3766",\
            "5313, 5796, 6754, 8137, 9764",\
            "1.45e+04, 1.649e+04, 2.038e+04, 2.593e+04, 3.223e+04",\
            "3.11e+04, 3.921e+04, 5.497e+04, 7.731e+04, 1.025e+05",\
            "1.927e+04, 5.124e+04, 1.141e+05, 2.036e+05, 3.044e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "149.4, 174.4, 294.7, 879, 3339",\
            "617.6, 672.1, 748, 1090, 3343",\
            "2420, 2595, 2842, 3020, 4188",\
            "1.027e+04, 1.081e+04, 1.158e+04, 1.215e+04, 1.239e+04",\
            "4.351e+04, 4.513e+04, 4.733e+04, 4.897e+04, 4.969e+04",\
            "1.755e+05, 1.83e+05, 1.919e+05, 1.974e+05, 1.994e+05" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.001638, 0.001645, 0.001656, 0.001671, 0.00168",\
            "0.001612, 0.001621, 0.001635, 0.001652, 0.001668",\
            "0.001598, 0.001603, 0.001617, 0.001634, 0.001654",\
            "0.001582, 0.001589, 0.0016, 0.001618, 0.001639",\
            "0.001563, 0.001565, 0.001577, 0.00159, 0.001615",\
            "0.001563, 0.001561, 0.001562, 0.001563, 0.001575" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.0002833, -0.0002827, -0.0002825, -0.0002825, -0.0002821",\
            "-0.0002895, -0.0002872, -0.0002851, -0.0002842, -0.0002843",\
            "-0.0003038, -0.0002986, -0.0002924, -0.0002889, -0.0002879",\
            "-0.000317, -0.0003105, -0.0002995, -0.0002898, -0.0002856",\
            "-0.0003297, -0.0003253, -0.0003157, -0.0003018, -0.0002913",\
            "-0.0003203, -0.0003233, -0.0003261, -0.0003226, -0.000312" );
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
