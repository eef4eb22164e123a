/* Three cells in the form of the kit's typical view */
library (cells_typ) {
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  cell (flop) {
    area : 48.9888;
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ( \
            "0.004" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (scalar) {
          values ("0.011");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q) + (D * RESET_B * !Q) + (!D * RESET_B * Q)";
        rise_power (scalar) {
          values ("0.010");
        }
      }
      internal_power () {
        when : "(!RESET_B * !Q)";
        rise_power (scalar) {
          values ("0.012");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.031");
        }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("0.001");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.002");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      internal_power () {
        when : "(CLK * !Q)";
        rise_power (scalar) {
          values ("0.003");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.004");
        }
      }
    }
    ff (IQ,IQN) {
      clear : "RESET_B'";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (gate) {
    pin (A_N) {
      direction : "input";
      internal_power () {
        when : "B";
        rise_power (scalar) {
          values ("0.001");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.002");
        }
      }
    }
    pin (B) {
      direction : "input";
    }
  }
}
