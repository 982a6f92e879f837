/* Leakage test library: two flip-flops, a latch and an inverter */
library ("demo_ff_85C_1v50") {
    delay_model : "table_lookup";
    leakage_power_unit : "1nW";
    voltage_unit : "1V";
    operating_conditions ("ff_85C_1v50") {
        voltage : 1.5000000000;
        temperature : 85.000000000;
    }
    cell ("demo__dfrtp_1") {
        leakage_power () {
            value : 8.0000000000;
            when : "RESET_B&CLK";
        }
        leakage_power () {
            value : 12.000000000;
            when : "!RESET_B&!CLK";
        }
        area : 25.0;
        cell_leakage_power : 10.000000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("demo__dfxtp_1") {
        leakage_power () {
            value : 30.000000000;
            when : "CLK";
        }
        leakage_power () {
            value : 15.000000000;
            when : "!CLK";
        }
        cell_leakage_power : 20.000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("demo__dlxtp_1") {
        cell_leakage_power : 40.000000000;
        latch ("IQ","IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
    }
    cell ("demo__inv_1") {
        cell_leakage_power : 5.0000000000;
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
