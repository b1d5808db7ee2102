/* =============================================================================
 * cells.lib  cells for the Verilog writer tests
 * ============================================================================= */

/* Every entry of the delay tables differs from every other, so a wrong index
 * or a swap of rise and fall changes the written delays. */
library ("tvx_cases") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");

  lu_table_template ("delay_template_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4, 0.8, 1.5");
    index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
  }

  cell ("tuvex__inv_1") {
    area : 5.8608;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.004;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_5x5") {
          values ("0.2111, 0.2121, 0.2131, 0.2141, 0.2151",
                  "0.2211, 0.2221, 0.2231, 0.2241, 0.2251",
                  "0.2311, 0.2321, 0.2331, 0.2341, 0.2351",
                  "0.2411, 0.2421, 0.2431, 0.2441, 0.2451",
                  "0.2511, 0.2521, 0.2531, 0.2541, 0.2551");
        }
        cell_fall ("delay_template_5x5") {
          values ("0.1111, 0.1121, 0.1131, 0.1141, 0.1151",
                  "0.1211, 0.1221, 0.1231, 0.1241, 0.1251",
                  "0.1311, 0.1321, 0.1331, 0.1341, 0.1351",
                  "0.1411, 0.1421, 0.1431, 0.1441, 0.1451",
                  "0.1511, 0.1521, 0.1531, 0.1541, 0.1551");
        }
        rise_transition ("delay_template_5x5") {
          values ("0.7111, 0.7121, 0.7131, 0.7141, 0.7151",
                  "0.7211, 0.7221, 0.7231, 0.7241, 0.7251",
                  "0.7311, 0.7321, 0.7331, 0.7341, 0.7351",
                  "0.7411, 0.7421, 0.7431, 0.7441, 0.7451",
                  "0.7511, 0.7521, 0.7531, 0.7541, 0.7551");
        }
        fall_transition ("delay_template_5x5") {
          values ("0.8111, 0.8121, 0.8131, 0.8141, 0.8151",
                  "0.8211, 0.8221, 0.8231, 0.8241, 0.8251",
                  "0.8311, 0.8321, 0.8331, 0.8341, 0.8351",
                  "0.8411, 0.8421, 0.8431, 0.8441, 0.8451",
                  "0.8511, 0.8521, 0.8531, 0.8541, 0.8551");
        }
      }
    }
  }

  cell ("tuvex__buf_1") {
    area : 5.8608;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.004;
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template_5x5") {
          index_1 ("0.06, 0.16, 0.5, 0.9, 1.6");
          values ("0.4111, 0.4121, 0.4131, 0.4141, 0.4151",
                  "0.4211, 0.4221, 0.4231, 0.4241, 0.4251",
                  "0.4311, 0.4321, 0.4331, 0.4341, 0.4351",
                  "0.4411, 0.4421, 0.4431, 0.4441, 0.4451",
                  "0.4511, 0.4521, 0.4531, 0.4541, 0.4551");
        }
        cell_fall ("delay_template_5x5") {
          index_1 ("0.06, 0.16, 0.5, 0.9, 1.6");
          values ("0.3111, 0.3121, 0.3131, 0.3141, 0.3151",
                  "0.3211, 0.3221, 0.3231, 0.3241, 0.3251",
                  "0.3311, 0.3321, 0.3331, 0.3341, 0.3351",
                  "0.3411, 0.3421, 0.3431, 0.3441, 0.3451",
                  "0.3511, 0.3521, 0.3531, 0.3541, 0.3551");
        }
        rise_transition ("delay_template_5x5") {
          values ("0.7111, 0.7121, 0.7131, 0.7141, 0.7151",
                  "0.7211, 0.7221, 0.7231, 0.7241, 0.7251",
                  "0.7311, 0.7321, 0.7331, 0.7341, 0.7351",
                  "0.7411, 0.7421, 0.7431, 0.7441, 0.7451",
                  "0.7511, 0.7521, 0.7531, 0.7541, 0.7551");
        }
        fall_transition ("delay_template_5x5") {
          values ("0.8111, 0.8121, 0.8131, 0.8141, 0.8151",
                  "0.8211, 0.8221, 0.8231, 0.8241, 0.8251",
                  "0.8311, 0.8321, 0.8331, 0.8341, 0.8351",
                  "0.8411, 0.8421, 0.8431, 0.8441, 0.8451",
                  "0.8511, 0.8521, 0.8531, 0.8541, 0.8551");
        }
      }
    }
  }

  cell ("tuvex__tie_1") {
    area : 5.8608;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("HI") {
      direction : output;
      function : "1";
    }
    pin ("LO") {
      direction : output;
      function : "0";
    }
  }

  cell ("tuvex__tap_1") {
    area : 5.8608;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
  }
}
