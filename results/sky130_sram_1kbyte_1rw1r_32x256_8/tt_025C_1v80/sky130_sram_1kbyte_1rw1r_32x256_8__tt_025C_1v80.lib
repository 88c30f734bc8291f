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

    lu_table_template (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.00125, 0.005, 0.04");
        index_2 ("0.0017225, 0.003445, 0.00689, 0.01378, 0.02067, 0.02756");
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
                    cell_rise (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("1.85006, 1.92448, 2.07295, 2.32866, 2.56129, 2.74073", \
                                "1.85079, 1.92521, 2.07368, 2.32939, 2.56202, 2.74147", \
                                "1.8594, 1.93382, 2.08228, 2.338, 2.57062, 2.75007");
                    }
                    rise_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("1.14833, 1.14006, 1.12752, 1.11981, 1.12543, 1.1397", \
                                "1.14824, 1.13997, 1.12743, 1.11972, 1.12535, 1.13961", \
                                "1.14793, 1.13966, 1.12713, 1.11941, 1.12504, 1.1393");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : rising_edge;
                    timing_sense : negative_unate;
                    cell_fall (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("1.87451, 1.91597, 1.98429, 2.09075, 2.18892, 2.28492", \
                                "1.87506, 1.91652, 1.98484, 2.0913, 2.18947, 2.28546", \
                                "1.88096, 1.92242, 1.99074, 2.09719, 2.19537, 2.29136");
                    }
                    fall_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("0.233136, 0.273468, 0.35, 0.512528, 0.673665, 0.830764", \
                                "0.233094, 0.273426, 0.349958, 0.512486, 0.673623, 0.830722", \
                                "0.23401, 0.274342, 0.350874, 0.513402, 0.674539, 0.831639");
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
                    cell_rise (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("2.11528, 2.1893, 2.34224, 2.59306, 2.85966, 2.89016", \
                                "2.11658, 2.1906, 2.34354, 2.59436, 2.86097, 2.89146", \
                                "2.12207, 2.19609, 2.34903, 2.59985, 2.86645, 2.89695");
                    }
                    rise_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("1.04519, 1.03651, 1.02523, 1.01775, 1.0234, 1.0374", \
                                "1.04498, 1.03629, 1.02502, 1.01754, 1.02319, 1.03719", \
                                "1.04632, 1.03764, 1.02636, 1.01889, 1.02454, 1.03853");
                    }
                }
                timing () {
                    related_pin : "clk1";
                    timing_type : rising_edge;
                    timing_sense : negative_unate;
                    cell_fall (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("1.85044, 1.89183, 1.96067, 2.07406, 2.16976, 2.26276", \
                                "1.85095, 1.89235, 1.96119, 2.07457, 2.17028, 2.26328", \
                                "1.85675, 1.89815, 1.96699, 2.08037, 2.17608, 2.26908");
                    }
                    fall_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("0.235374, 0.281663, 0.358574, 0.511597, 0.667631, 0.821605", \
                                "0.235417, 0.281706, 0.358617, 0.51164, 0.667674, 0.821648", \
                                "0.235118, 0.281407, 0.358318, 0.511341, 0.667375, 0.821349");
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
