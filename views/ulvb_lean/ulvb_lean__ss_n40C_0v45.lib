library (ulvb_lean__ss_n40C_0v45) {
  /* ulvbootlabs, characterized by ngspice on the Magic C-only extraction (src/ulvbootlabs/characterize.py)
     and checked against an independent bench (src/ulvbootlabs/libcheck, reports/liberty-check.md).
     Each input level is held 5 s; the input is high from the DC point, falls at 1 hold (preamble), rises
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
      capacitance : 0.00798;
      rise_capacitance : 0.009;
      fall_capacitance : 0.006961;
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
            "1250, 1403, 1966, 4203, 1.318e+04",\
            "2789, 2912, 3363, 5155, 1.233e+04",\
            "7862, 8000, 8403, 9960, 1.626e+04",\
            "2.272e+04, 2.314e+04, 2.415e+04, 2.612e+04, 3.209e+04",\
            "5.81e+04, 5.943e+04, 6.281e+04, 6.915e+04, 7.89e+04",\
            "1.094e+05, 1.129e+05, 1.221e+05, 1.431e+05, 1.774e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "892.6, 1279, 2737, 8595, 3.237e+04",\
            "721.8, 1028, 2188, 6855, 2.576e+04",\
            "932.1, 1149, 2046, 5998, 2.253e+04",\
            "2796, 3134, 3872, 6792, 2.23e+04",\
            "8837, 9886, 1.257e+04, 1.671e+04, 3.078e+04",\
            "2.674e+04, 2.936e+04, 3.759e+04, 5.516e+04, 8.075e+04" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.84e+04, 3.96e+04, 4.222e+04, 4.638e+04, 5.151e+04",\
            "3.915e+04, 4.034e+04, 4.295e+04, 4.709e+04, 5.219e+04",\
            "4.363e+04, 4.481e+04, 4.739e+04, 5.147e+04, 5.65e+04",\
            "6.681e+04, 6.799e+04, 7.052e+04, 7.454e+04, 7.95e+04",\
            "1.649e+05, 1.661e+05, 1.685e+05, 1.725e+05, 1.773e+05",\
            "5.338e+05, 5.367e+05, 5.43e+05, 5.52e+05, 5.616e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.301e+04, 1.344e+04, 1.431e+04, 1.543e+04, 1.671e+04",\
            "1.299e+04, 1.342e+04, 1.427e+04, 1.538e+04, 1.662e+04",\
            "1.291e+04, 1.331e+04, 1.41e+04, 1.52e+04, 1.638e+04",\
            "1.288e+04, 1.332e+04, 1.405e+04, 1.532e+04, 1.634e+04",\
            "1.377e+04, 1.408e+04, 1.671e+04, 1.636e+04, 1.665e+04",\
            "3.612e+04, 3.597e+04, 3.507e+04, 3.303e+04, 3.108e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004236, 0.004248, 0.004257, 0.00428, 0.004307",\
            "0.004231, 0.004232, 0.004254, 0.004281, 0.004306",\
            "0.004187, 0.004195, 0.004215, 0.004228, 0.004273",\
            "0.004137, 0.004147, 0.004151, 0.004187, 0.004225",\
            "0.004088, 0.004118, 0.004126, 0.004149, 0.004159",\
            "0.004113, 0.004114, 0.004128, 0.00413, 0.004145" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00884, 0.00885, 0.008867, 0.00889, 0.008906",\
            "0.008798, 0.008806, 0.008829, 0.008851, 0.00887",\
            "0.008786, 0.008794, 0.008817, 0.008846, 0.00887",\
            "0.008799, 0.008805, 0.00882, 0.008842, 0.008864",\
            "0.00881, 0.008805, 0.008819, 0.008853, 0.00888",\
            "0.008927, 0.00892, 0.008901, 0.008894, 0.008907" );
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
      fall_capacitance : 0.009309;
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
            "3317, 4234, 7615, 2.102e+04, 7.455e+04",\
            "4696, 5528, 8605, 2.082e+04, 6.96e+04",\
            "9519, 1.028e+04, 1.309e+04, 2.425e+04, 6.881e+04",\
            "2.515e+04, 2.583e+04, 2.806e+04, 3.75e+04, 7.786e+04",\
            "6.49e+04, 6.645e+04, 7.054e+04, 7.973e+04, 1.102e+05",\
            "1.324e+05, 1.36e+05, 1.456e+05, 1.669e+05, 2.07e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5375, 7702, 1.642e+04, 5.134e+04, 1.912e+05",\
            "4897, 7014, 1.495e+04, 4.673e+04, 1.74e+05",\
            "4433, 6370, 1.363e+04, 4.267e+04, 1.588e+05",\
            "4538, 5906, 1.165e+04, 3.762e+04, 1.433e+05",\
            "1.01e+04, 1.175e+04, 1.623e+04, 3.266e+04, 1.205e+05",\
            "2.76e+04, 3.059e+04, 3.966e+04, 6.099e+04, 1.166e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "5.997e+04, 6.18e+04, 6.579e+04, 7.217e+04, 8.026e+04",\
            "6.053e+04, 6.234e+04, 6.628e+04, 7.259e+04, 8.057e+04",\
            "6.466e+04, 6.644e+04, 7.029e+04, 7.644e+04, 8.417e+04",\
            "8.771e+04, 8.947e+04, 9.326e+04, 9.929e+04, 1.069e+05",\
            "1.857e+05, 1.874e+05, 1.911e+05, 1.972e+05, 2.046e+05",\
            "5.751e+05, 5.78e+05, 5.835e+05, 5.915e+05, 6.002e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.075e+04, 2.138e+04, 2.272e+04, 2.481e+04, 2.773e+04",\
            "2.064e+04, 2.127e+04, 2.253e+04, 2.459e+04, 2.738e+04",\
            "2.032e+04, 2.093e+04, 2.208e+04, 2.394e+04, 2.651e+04",\
            "2.025e+04, 2.08e+04, 2.192e+04, 2.36e+04, 2.621e+04",\
            "2.085e+04, 2.146e+04, 2.302e+04, 2.491e+04, 2.649e+04",\
            "3.729e+04, 3.615e+04, 3.431e+04, 3.107e+04, 3.005e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.004703, 0.00471, 0.004718, 0.004737, 0.004767",\
            "0.004716, 0.004725, 0.004735, 0.004762, 0.004778",\
            "0.004693, 0.004733, 0.004739, 0.004761, 0.00479",\
            "0.004666, 0.004665, 0.004673, 0.004683, 0.004709",\
            "0.004617, 0.004623, 0.00464, 0.004661, 0.004686",\
            "0.004598, 0.0046, 0.004623, 0.004645, 0.004656" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.009278, 0.009287, 0.009305, 0.009313, 0.009307",\
            "0.009245, 0.00926, 0.009276, 0.009278, 0.009278",\
            "0.009229, 0.009238, 0.009257, 0.009273, 0.009277",\
            "0.00921, 0.009222, 0.00925, 0.009251, 0.009274",\
            "0.009213, 0.009213, 0.009222, 0.009241, 0.009254",\
            "0.009217, 0.00922, 0.009229, 0.009222, 0.009368" );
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
      capacitance : 0.004445;
      rise_capacitance : 0.004779;
      fall_capacitance : 0.004112;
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
            "7372, 9690, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7372, 9689, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7376, 9690, 1.839e+04, 5.317e+04, 1.923e+05",\
            "7653, 9913, 1.85e+04, 5.321e+04, 1.923e+05",\
            "1.042e+04, 1.244e+04, 2.038e+04, 5.401e+04, 1.924e+05",\
            "2.741e+04, 2.925e+04, 3.523e+04, 6.401e+04, 1.963e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "3.474e+04, 3.569e+04, 3.803e+04, 4.224e+04, 4.795e+04",\
            "3.628e+04, 3.724e+04, 3.957e+04, 4.379e+04, 4.949e+04",\
            "4.225e+04, 4.319e+04, 4.553e+04, 4.974e+04, 5.545e+04",\
            "6.695e+04, 6.791e+04, 7.022e+04, 7.444e+04, 8.016e+04",\
            "1.661e+05, 1.671e+05, 1.694e+05, 1.736e+05, 1.792e+05",\
            "5.398e+05, 5.422e+05, 5.477e+05, 5.567e+05, 5.672e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "1.107e+04, 1.152e+04, 1.251e+04, 1.4e+04, 1.583e+04",\
            "1.108e+04, 1.151e+04, 1.25e+04, 1.401e+04, 1.582e+04",\
            "1.111e+04, 1.151e+04, 1.253e+04, 1.405e+04, 1.584e+04",\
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
            "0.003072, 0.003091, 0.003105, 0.003121, 0.003151",\
            "0.003065, 0.00305, 0.003063, 0.003101, 0.003117",\
            "0.003028, 0.003028, 0.003072, 0.003079, 0.003089",\
            "0.002971, 0.002998, 0.003008, 0.003083, 0.00307",\
            "0.00293, 0.002939, 0.002952, 0.003014, 0.003023",\
            "0.002929, 0.002949, 0.00295, 0.002977, 0.002999" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.003767, 0.003775, 0.003794, 0.003811, 0.003819",\
            "0.003754, 0.003764, 0.003783, 0.0038, 0.003805",\
            "0.003741, 0.003755, 0.003771, 0.003788, 0.003793",\
            "0.003733, 0.003735, 0.003753, 0.003777, 0.003786",\
            "0.003689, 0.003678, 0.003701, 0.003763, 0.003781",\
            "0.003695, 0.003703, 0.003714, 0.003727, 0.003759" );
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
      fall_capacitance : 0.01068;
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
            "6778, 7366, 9553, 1.821e+04, 5.269e+04",\
            "1.233e+04, 1.292e+04, 1.511e+04, 2.377e+04, 5.825e+04",\
            "3.07e+04, 3.128e+04, 3.344e+04, 4.202e+04, 7.646e+04",\
            "8.45e+04, 8.515e+04, 8.741e+04, 9.6e+04, 1.301e+05",\
            "2.161e+05, 2.175e+05, 2.215e+05, 2.325e+05, 2.674e+05" );
        }
        rise_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "6973, 8133, 1.248e+04, 2.987e+04, 9.943e+04",\
            "6971, 8131, 1.248e+04, 2.987e+04, 9.943e+04",\
            "6985, 8137, 1.247e+04, 2.987e+04, 9.943e+04",\
            "7222, 8350, 1.262e+04, 2.993e+04, 9.946e+04",\
            "9933, 1.094e+04, 1.483e+04, 3.119e+04, 9.988e+04",\
            "2.681e+04, 2.749e+04, 3.024e+04, 4.362e+04, 1.063e+05" );
        }
        cell_fall (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "2.521e+04, 2.559e+04, 2.666e+04, 2.901e+04, 3.262e+04",\
            "2.678e+04, 2.716e+04, 2.823e+04, 3.059e+04, 3.419e+04",\
            "3.277e+04, 3.314e+04, 3.422e+04, 3.657e+04, 4.016e+04",\
            "5.751e+04, 5.789e+04, 5.895e+04, 6.13e+04, 6.491e+04",\
            "1.567e+05, 1.571e+05, 1.581e+05, 1.604e+05, 1.64e+05",\
            "5.135e+05, 5.149e+05, 5.187e+05, 5.261e+05, 5.36e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "7593, 7783, 8287, 9234, 1.049e+04",\
            "7613, 7777, 8298, 9228, 1.049e+04",\
            "7620, 7786, 8314, 9279, 1.051e+04",\
            "7783, 8058, 8382, 9581, 1.061e+04",\
            "8973, 8883, 8757, 1.037e+04, 1.111e+04",\
            "3.108e+04, 3.081e+04, 3.034e+04, 3.028e+04, 2.873e+04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.00587, 0.005872, 0.005891, 0.005929, 0.005972",\
            "0.005796, 0.005826, 0.005836, 0.00588, 0.005946",\
            "0.005732, 0.005744, 0.005798, 0.005837, 0.005881",\
            "0.005642, 0.005641, 0.005687, 0.005749, 0.005803",\
            "0.005506, 0.005523, 0.005548, 0.005556, 0.005673",\
            "0.005287, 0.005305, 0.005319, 0.005347, 0.005417" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.007976, 0.007985, 0.008011, 0.008045, 0.008057",\
            "0.007951, 0.00796, 0.007985, 0.008022, 0.00804",\
            "0.007926, 0.007929, 0.007956, 0.007995, 0.008011",\
            "0.007863, 0.00788, 0.007901, 0.007918, 0.007951",\
            "0.007687, 0.007674, 0.007685, 0.007877, 0.007921",\
            "0.007667, 0.007673, 0.007675, 0.007716, 0.007751" );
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
      capacitance : 0.03152;
      rise_capacitance : 0.03356;
      fall_capacitance : 0.02947;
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
            "7057, 8219, 1.257e+04, 2.996e+04, 9.952e+04",\
            "7056, 8216, 1.256e+04, 2.996e+04, 9.952e+04",\
            "7070, 8220, 1.256e+04, 2.995e+04, 9.952e+04",\
            "1.026e+04, 1.101e+04, 1.44e+04, 3.024e+04, 9.953e+04",\
            "3.918e+04, 3.96e+04, 4.071e+04, 4.688e+04, 1.03e+05",\
            "1.594e+05, 1.614e+05, 1.659e+05, 1.721e+05, 1.843e+05" );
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
            "1.153e+04, 2.181e+04, 5.129e+04, 1.141e+05, 2.036e+05" );
        }
        fall_transition (delay_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "145.5, 151, 175.5, 295.1, 879.6",\
            "603.5, 622.7, 672.7, 748.5, 1092",\
            "2375, 2437, 2598, 2843, 3021",\
            "1.012e+04, 1.032e+04, 1.082e+04, 1.158e+04, 1.215e+04",\
            "4.309e+04, 4.369e+04, 4.516e+04, 4.736e+04, 4.898e+04",\
            "1.734e+05, 1.764e+05, 1.831e+05, 1.92e+05, 1.974e+05" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "0.006452, 0.006454, 0.006536, 0.006557, 0.00659",\
            "0.00639, 0.0064, 0.006435, 0.006479, 0.006573",\
            "0.006313, 0.006345, 0.006373, 0.006371, 0.00648",\
            "0.006216, 0.006238, 0.006297, 0.006284, 0.006392",\
            "0.006158, 0.006198, 0.006186, 0.006245, 0.006284",\
            "0.006162, 0.00614, 0.006119, 0.006152, 0.006217" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.001112, -0.001111, -0.001106, -0.001104, -0.001103",\
            "-0.001134, -0.001129, -0.001121, -0.001113, -0.001105",\
            "-0.001182, -0.001173, -0.001154, -0.00113, -0.001115",\
            "-0.001254, -0.001246, -0.001222, -0.001178, -0.001139",\
            "-0.001317, -0.001312, -0.001296, -0.001257, -0.001199",\
            "-0.001268, -0.001276, -0.001295, -0.001318, -0.001323" );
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
      capacitance : 0.007981;
      rise_capacitance : 0.00851;
      fall_capacitance : 0.007452;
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
            "7916, 1.256e+04, 2.995e+04, 9.951e+04, 3.778e+05",\
            "7914, 1.255e+04, 2.994e+04, 9.951e+04, 3.778e+05",\
            "7916, 1.255e+04, 2.994e+04, 9.95e+04, 3.778e+05",\
            "1.08e+04, 1.438e+04, 3.023e+04, 9.952e+04, 3.777e+05",\
            "3.949e+04, 4.07e+04, 4.687e+04, 1.029e+05, 3.777e+05",\
            "1.609e+05, 1.659e+05, 1.721e+05, 1.843e+05, 3.943e+05" );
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
            "617.6, 672.3, 748.3, 1092, 3344",\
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
            "0.001666, 0.001672, 0.001683, 0.001699, 0.001702",\
            "0.001644, 0.001649, 0.001663, 0.001682, 0.001693",\
            "0.00163, 0.001631, 0.001646, 0.001666, 0.001677",\
            "0.001608, 0.001612, 0.001629, 0.001647, 0.001662",\
            "0.001592, 0.001598, 0.001609, 0.001631, 0.001638",\
            "0.0016, 0.001594, 0.001599, 0.001623, 0.001613" );
        }
        fall_power (energy_6x5) {
          index_1 ("1000, 4000, 1.5e+04, 6e+04, 2.4e+05, 9.6e+05");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.32");
          values ( \
            "-0.000272, -0.0002708, -0.0002702, -0.0002701, -0.000271",\
            "-0.0002776, -0.0002753, -0.0002733, -0.0002714, -0.000271",\
            "-0.0002881, -0.0002827, -0.0002767, -0.0002731, -0.0002709",\
            "-0.0003049, -0.0002984, -0.0002875, -0.0002776, -0.0002735",\
            "-0.0003181, -0.0003138, -0.0003043, -0.0002903, -0.0002797",\
            "-0.0003061, -0.0003091, -0.0003121, -0.0003084, -0.0002973" );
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
