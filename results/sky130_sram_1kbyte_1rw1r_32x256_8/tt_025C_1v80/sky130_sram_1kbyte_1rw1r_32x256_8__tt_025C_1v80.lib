library (sky130_sram_1kbyte_1rw1r_32x256_8__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    resistance_unit : "1kohm";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1mW";
    capacitive_load_unit (1, pF);

    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 90.0;
    default_max_transition : 0.5;

    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions (tt_025C_1v80) {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
    default_operating_conditions : tt_025C_1v80;
    voltage_map (VCCD1, 1.8);
    voltage_map (VSSD1, 0.0);

    lu_table_template (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02756) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.00125, 0.005, 0.04");
        index_2 ("0.0017225, 0.003445, 0.00689, 0.01378, 0.02756");
    }

    type (data) {
        base_type : array;
        data_type : bit;
        bit_width : 32;
        bit_from : 31;
        bit_to : 0;
    }
    type (addr) {
        base_type : array;
        data_type : bit;
        bit_width : 8;
        bit_from : 7;
        bit_to : 0;
    }
    type (wmask) {
        base_type : array;
        data_type : bit;
        bit_width : 4;
        bit_from : 3;
        bit_to : 0;
    }

    cell (sky130_sram_1kbyte_1rw1r_32x256_8) {
        memory () {
            type : ram;
            address_width : 8;
            word_width : 32;
        }
        interface_timing : true;
        dont_use : true;
        map_only : true;
        dont_touch : true;
        area : 190712.55;
        pg_pin (vccd1) {
            voltage_name : VCCD1;
            pg_type : primary_power;
        }
        pg_pin (vssd1) {
            voltage_name : VSSD1;
            pg_type : primary_ground;
        }
        bus (din0) {
            bus_type : data;
            direction : input;
            memory_write () {
                address : addr0;
                clocked_on : clk0;
            }
        }
        bus (dout0) {
            bus_type : data;
            direction : output;
            memory_read () {
                address : addr0;
            }
            pin (dout0[31:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : falling_edge;
                    timing_sense : negative_unate;
                    cell_rise (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02756) {
                        values ("1.70929, 1.77879, 1.9124, 2.16546, 2.56909", \
                                "1.71008, 1.77958, 1.91318, 2.16625, 2.56988", \
                                "1.71866, 1.78816, 1.92176, 2.17483, 2.57846");
                    }
                    rise_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02756) {
                        values ("0.787402, 0.856416, 1.20864, 1.2045, 1.22733", \
                                "0.787342, 0.856357, 1.20858, 1.20444, 1.22727", \
                                "0.786962, 0.855977, 1.2082, 1.20406, 1.22689");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : rising_edge;
                    timing_sense : negative_unate;
                    cell_fall (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02756) {
                        values ("1.86873, 1.91018, 1.9787, 2.08544, 2.27907", \
                                "1.86929, 1.91074, 1.97926, 2.086, 2.27963", \
                                "1.8751, 1.91656, 1.98508, 2.09181, 2.28545");
                    }
                    fall_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02756) {
                        values ("0.234292, 0.273988, 0.350405, 0.512306, 0.829895", \
                                "0.234266, 0.273963, 0.35038, 0.51228, 0.829869", \
                                "0.235022, 0.274719, 0.351136, 0.513036, 0.830625");
                    }
                }
            }
        }
        bus (addr0) {
            bus_type : addr;
            direction : input;
        }
        bus (wmask0) {
            bus_type : wmask;
            direction : input;
        }
        pin (csb0) {
            direction : input;
        }
        pin (web0) {
            direction : input;
        }
        pin (clk0) {
            direction : input;
            clock : true;
        }
        bus (dout1) {
            bus_type : data;
            direction : output;
            memory_read () {
                address : addr1;
            }
            pin (dout1[31:0]) {
                timing () {
                    related_pin : "clk1";
                    timing_type : falling_edge;
                    timing_sense : negative_unate;
                    cell_rise (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02756) {
                        values ("1.99282, 2.06632, 2.21597, 2.45668, 2.86639", \
                                "1.99412, 2.06762, 2.21727, 2.45798, 2.86769", \
                                "1.99968, 2.07318, 2.22283, 2.46354, 2.87325");
                    }
                    rise_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02756) {
                        values ("1.14772, 1.13978, 1.12607, 1.11596, 1.13401", \
                                "1.14772, 1.13978, 1.12607, 1.11597, 1.13401", \
                                "1.14784, 1.1399, 1.12619, 1.11609, 1.13413");
                    }
                }
                timing () {
                    related_pin : "clk1";
                    timing_type : rising_edge;
                    timing_sense : negative_unate;
                    cell_fall (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02756) {
                        values ("1.84888, 1.89027, 1.9591, 2.07249, 2.26116", \
                                "1.84939, 1.89078, 1.95962, 2.07301, 2.26168", \
                                "1.85521, 1.8966, 1.96544, 2.07883, 2.2675");
                    }
                    fall_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02756) {
                        values ("0.235524, 0.281681, 0.358801, 0.511618, 0.821447", \
                                "0.23556, 0.281717, 0.358837, 0.511654, 0.821483", \
                                "0.235038, 0.281195, 0.358315, 0.511131, 0.820961");
                    }
                }
            }
        }
        bus (addr1) {
            bus_type : addr;
            direction : input;
        }
        pin (csb1) {
            direction : input;
        }
        pin (clk1) {
            direction : input;
            clock : true;
        }
    }
}
