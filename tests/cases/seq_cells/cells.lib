/* Five cells in the kit's Liberty form, with round figures for the tests */
library ("demo_2v00") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 2.0000000000;
    operating_conditions ("demo_2v00") {
        voltage : 2.0000000000;
        temperature : 100.00000000;
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        cell_leakage_power : 5.0000000000;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 99.000000000;
            when : "CLK&D";
        }
        cell_leakage_power : 30.000000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0500000000, 0.0600000000, 0.0800000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0400000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        cell_leakage_power : 25.000000000;
        pin ("CLK") {
            capacitance : 0.0040000000;
            clock : "true";
            direction : "input";
            internal_power () {
                when : "!GATE";
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0300000000, 0.0400000000, 0.0600000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0400000000");
                }
            }
            internal_power () {
                when : "GATE";
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0200000000, 0.0300000000, 0.0500000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0050000000, 0.0150000000, 0.0250000000");
                }
            }
        }
        pin ("GATE") {
            capacitance : 0.0019000000;
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
            state_function : "(CLK*M0)";
        }
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
    }
    cell ("sky130_fd_sc_hd__ha_1") {
        cell_leakage_power : 12.000000000;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
        }
        pin ("SUM") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 10.000000000;
        pin ("A") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
