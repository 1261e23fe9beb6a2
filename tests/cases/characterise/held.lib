/* One CWSP element whose output holds while A and AD differ */
library (held) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (small_cwsp) {
    area : 12.5;
    leakage_power () {
      when : "!A&!AD";
      value : 210.0;
    }
    leakage_power () {
      when : "A&AD";
      value : 70.0;
    }
    leakage_power () {
      when : "!A&AD";
      value : 30.0;
    }
    leakage_power () {
      when : "A&!AD";
      value : 40.0;
    }
    statetable ("A AD", "IQ") {
      table : "L L : - : H, \
               H H : - : L, \
               L H : - : N, \
               H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (AD) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.101, 0.102, 0.103", \
            "0.111, 0.112, 0.031" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.301, 0.302, 0.303", \
            "0.311, 0.312, 0.051" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.201, 0.202, 0.203", \
            "0.211, 0.212, 0.042" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.401, 0.402, 0.403", \
            "0.411, 0.412, 0.062" \
          );
        }
      }
      timing () {
        related_pin : "AD";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.033" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.053" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.044" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.421, 0.422, 0.423", \
            "0.431, 0.432, 0.064" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.01, 0.01, 0.07" \
          );
        }
        fall_power (energy_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.01, 0.01, 0.02" \
          );
        }
      }
      internal_power () {
        related_pin : "AD";
        rise_power (energy_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.01, 0.01, 0.08" \
          );
        }
        fall_power (energy_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.002, 0.008, 0.025");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.01, 0.01, 0.03" \
          );
        }
      }
    }
  }
}
