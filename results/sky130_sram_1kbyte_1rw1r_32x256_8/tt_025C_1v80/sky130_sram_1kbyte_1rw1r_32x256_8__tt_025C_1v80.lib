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
    lu_table_template (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.00125, 0.005, 0.04");
        index_2 ("0.00125, 0.005, 0.04");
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
            capacitance : 0.00467731;
            rise_capacitance : 0.00467731;
            fall_capacitance : 0.00459016;
            memory_write () {
                address : addr0;
                clocked_on : clk0;
            }
            pin (din0[31:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("0.247144, 0.246769, 0.238144", \
                                "0.247644, 0.247144, 0.238519", \
                                "0.255519, 0.255144, 0.246394");
                    }
                    fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("0.190582, 0.189832, 0.179832", \
                                "0.191082, 0.190332, 0.180332", \
                                "0.198832, 0.198082, 0.188082");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("-0.220587, -0.220337, -0.212837", \
                                "-0.221087, -0.220837, -0.213337", \
                                "-0.229837, -0.229587, -0.222087");
                    }
                    fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("-0.18443, -0.18368, -0.17343", \
                                "-0.18493, -0.18418, -0.17393", \
                                "-0.19293, -0.19218, -0.18193");
                    }
                }
            }
        }
        bus (dout0) {
            bus_type : data;
            direction : output;
            max_capacitance : 0;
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
            capacitance : 0.00467814;
            rise_capacitance : 0.00467814;
            fall_capacitance : 0.00459016;
            pin (addr0[7:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("0.247144, 0.246769, 0.238144", \
                                "0.247644, 0.247144, 0.238519", \
                                "0.255519, 0.255144, 0.246394");
                    }
                    fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("0.190582, 0.189832, 0.179832", \
                                "0.191082, 0.190332, 0.180332", \
                                "0.198832, 0.198082, 0.188082");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("-0.220587, -0.220337, -0.212837", \
                                "-0.221087, -0.220837, -0.213337", \
                                "-0.229837, -0.229587, -0.222087");
                    }
                    fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("-0.18443, -0.18368, -0.17343", \
                                "-0.18493, -0.18418, -0.17393", \
                                "-0.19293, -0.19218, -0.18193");
                    }
                }
            }
        }
        bus (wmask0) {
            bus_type : wmask;
            direction : input;
            capacitance : 0.00467867;
            rise_capacitance : 0.00467867;
            fall_capacitance : 0.00459016;
            pin (wmask0[3:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : hold_rising;
                    rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("0.247144, 0.246769, 0.238144", \
                                "0.247644, 0.247144, 0.238519", \
                                "0.255519, 0.255144, 0.246394");
                    }
                    fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("0.190582, 0.189832, 0.179832", \
                                "0.191082, 0.190332, 0.180332", \
                                "0.198832, 0.198082, 0.188082");
                    }
                }
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("-0.220587, -0.220337, -0.212837", \
                                "-0.221087, -0.220837, -0.213337", \
                                "-0.229837, -0.229587, -0.222087");
                    }
                    fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("-0.18443, -0.18368, -0.17343", \
                                "-0.18493, -0.18418, -0.17393", \
                                "-0.19293, -0.19218, -0.18193");
                    }
                }
            }
        }
        pin (csb0) {
            direction : input;
            capacitance : 0.00463119;
            rise_capacitance : 0.00454805;
            fall_capacitance : 0.00463119;
            timing () {
                related_pin : "clk0";
                timing_type : hold_rising;
                rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("0.246701, 0.246326, 0.237576", \
                            "0.247326, 0.246826, 0.238076", \
                            "0.255076, 0.254826, 0.245951");
                }
                fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("0.190356, 0.189606, 0.179356", \
                            "0.190606, 0.189856, 0.179856", \
                            "0.198856, 0.197856, 0.187856");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : setup_rising;
                rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("-0.229724, -0.229224, -0.221474", \
                            "-0.230224, -0.229724, -0.222099", \
                            "-0.238724, -0.238474, -0.230724");
                }
                fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("-0.184588, -0.183838, -0.173588", \
                            "-0.185088, -0.184338, -0.174088", \
                            "-0.193088, -0.192338, -0.182088");
                }
            }
        }
        pin (web0) {
            direction : input;
            capacitance : 0.00467835;
            rise_capacitance : 0.00467835;
            fall_capacitance : 0.00459016;
            timing () {
                related_pin : "clk0";
                timing_type : hold_rising;
                rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("0.246701, 0.246326, 0.237576", \
                            "0.247326, 0.246826, 0.238076", \
                            "0.255076, 0.254826, 0.245951");
                }
                fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("0.190356, 0.189606, 0.179356", \
                            "0.190606, 0.189856, 0.179856", \
                            "0.198856, 0.197856, 0.187856");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : setup_rising;
                rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("-0.229474, -0.229224, -0.221474", \
                            "-0.229974, -0.229724, -0.222099", \
                            "-0.238724, -0.238474, -0.230724");
                }
                fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("-0.184588, -0.183838, -0.173588", \
                            "-0.185088, -0.184338, -0.174088", \
                            "-0.193088, -0.192338, -0.182088");
                }
            }
        }
        pin (clk0) {
            direction : input;
            clock : true;
            capacitance : 0.00184274;
            rise_capacitance : 0.0018258;
            fall_capacitance : 0.00184274;
            timing () {
                related_pin : "clk0";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.944");
                }
                fall_constraint (scalar) {
                    values ("2.746");
                }
            }
            timing () {
                related_pin : "clk0";
                timing_type : minimum_period;
                rise_constraint (scalar) {
                    values ("3.813");
                }
                fall_constraint (scalar) {
                    values ("3.813");
                }
            }
        }
        bus (dout1) {
            bus_type : data;
            direction : output;
            max_capacitance : 0;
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
            capacitance : 0.00467281;
            rise_capacitance : 0.00467281;
            fall_capacitance : 0.00459016;
            pin (addr1[7:0]) {
                timing () {
                    related_pin : "clk1";
                    timing_type : hold_rising;
                    rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("0.202869, 0.202369, 0.195119", \
                                "0.203369, 0.202869, 0.195619", \
                                "0.211119, 0.210869, 0.203619");
                    }
                    fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("0.172174, 0.171674, 0.161174", \
                                "0.172674, 0.171924, 0.161674", \
                                "0.180674, 0.179924, 0.169674");
                    }
                }
                timing () {
                    related_pin : "clk1";
                    timing_type : setup_rising;
                    rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("-0.167108, -0.166983, -0.159608", \
                                "-0.167733, -0.167358, -0.160108", \
                                "-0.176358, -0.176108, -0.168608");
                    }
                    fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                        values ("-0.165387, -0.164637, -0.154387", \
                                "-0.165887, -0.165137, -0.154887", \
                                "-0.173887, -0.173137, -0.162887");
                    }
                }
            }
        }
        pin (csb1) {
            direction : input;
            capacitance : 0.00462424;
            rise_capacitance : 0.00454833;
            fall_capacitance : 0.00462424;
            timing () {
                related_pin : "clk1";
                timing_type : hold_rising;
                rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("0.202393, 0.201893, 0.194643", \
                            "0.202643, 0.202393, 0.195143", \
                            "0.210643, 0.210143, 0.202893");
                }
                fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("0.171539, 0.170789, 0.160539", \
                            "0.172039, 0.171289, 0.161039", \
                            "0.180039, 0.179289, 0.169039");
                }
            }
            timing () {
                related_pin : "clk1";
                timing_type : setup_rising;
                rise_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("-0.174408, -0.174158, -0.166908", \
                            "-0.174908, -0.174658, -0.167408", \
                            "-0.183658, -0.183158, -0.175908");
                }
                fall_constraint (related_0p00125_0p005_0p04__constrained_0p00125_0p005_0p04) {
                    values ("-0.165863, -0.165113, -0.154863", \
                            "-0.166363, -0.165613, -0.155363", \
                            "-0.174363, -0.173613, -0.163363");
                }
            }
        }
        pin (clk1) {
            direction : input;
            clock : true;
            capacitance : 0.00184274;
            rise_capacitance : 0.0018258;
            fall_capacitance : 0.00184274;
            timing () {
                related_pin : "clk1";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.944");
                }
                fall_constraint (scalar) {
                    values ("2.875");
                }
            }
            timing () {
                related_pin : "clk1";
                timing_type : minimum_period;
                rise_constraint (scalar) {
                    values ("3.874");
                }
                fall_constraint (scalar) {
                    values ("3.874");
                }
            }
        }
    }
}
