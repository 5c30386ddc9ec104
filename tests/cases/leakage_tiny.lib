/* two cells with round leakage figures; the unit is 100 pW and the nominal
   supply 1.6 V, so an ignored unit or voltage shows as a wrong total */
library (leakage_tiny) {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "100pW";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.6000;
    nom_temperature : 100.0;
    operating_conditions ("tiny") {
        voltage : 1.6000;
        temperature : 100.0;
    }
    cell ("tiny_inv") {
        area : 3.75;
        cell_leakage_power : 5.0;
        leakage_power () {
            value : 999.0;
            when : "A";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("tiny_dff") {
        area : 20.0;
        cell_leakage_power : 20.0;
        leakage_power () {
            value : 999.0;
            when : "D&Q";
        }
        ff ("IQ", "IQ_N") {
            next_state : "D";
            clocked_on : "CLK";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
