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
                    timing_type : rising_edge;
                    timing_sense : negative_unate;
                    cell_fall (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("1.87451, 1.91597, 1.98429, 2.09075, 2.18892, 2.28492", \
                                "1.87506, 1.91652, 1.98484, 2.0913, 2.18947, 2.28546", \
                                "1.88096, 1.92242, 1.99074, 2.09719, 2.19537, 2.29136");
                    }
                    fall_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("0.233176, 0.273496, 0.350007, 0.512531, 0.673669, 0.830765", \
                                "0.233133, 0.273454, 0.349964, 0.512488, 0.673626, 0.830722", \
                                "0.23406, 0.27438, 0.350891, 0.513414, 0.674552, 0.831649");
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
                    timing_type : rising_edge;
                    timing_sense : negative_unate;
                    cell_fall (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("1.85044, 1.89183, 1.96067, 2.07406, 2.16976, 2.26276", \
                                "1.85095, 1.89235, 1.96119, 2.07457, 2.17028, 2.26328", \
                                "1.85675, 1.89815, 1.96699, 2.08037, 2.17608, 2.26908");
                    }
                    fall_transition (slew_0p00125_0p005_0p04__load_0p0017225_0p003445_0p00689_0p01378_0p02067_0p02756) {
                        values ("0.235411, 0.281681, 0.358666, 0.511629, 0.66765, 0.821608", \
                                "0.235451, 0.281721, 0.358707, 0.511669, 0.667691, 0.821648", \
                                "0.235063, 0.281332, 0.358318, 0.51128, 0.667302, 0.821259");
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
