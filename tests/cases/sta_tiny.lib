/* two cells with round leakage; the unit is 100 pW and the supply 1.6 V, so an ignored unit or
   voltage shows as a wrong current */
library (sta_tiny) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "100pW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.6;
    nom_temperature : 100.0;
    operating_conditions ("tiny") {
        process : 1.0;
        voltage : 1.6;
        temperature : 100.0;
    }
    default_operating_conditions : "tiny";
    cell ("tiny_inv") {
        area : 3.75;
        cell_leakage_power : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("tiny_dff") {
        area : 20.0;
        cell_leakage_power : 20.0;
        ff ("IQ", "IQ_N") {
            next_state : "D";
            clocked_on : "CLK";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
