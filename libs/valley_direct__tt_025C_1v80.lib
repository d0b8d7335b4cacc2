/* valley_direct__tt_025C_1v80: written by valley-temp 0.1.0 (liberty stage), run sample-86a0ec9dd513, from ngspice tables */
library ("valley_direct__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("valley_delay_12_12") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        values ("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.2656000000;
        cell_footprint : "sky130_fd_sc_hd__clkinv";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 1.3815400000;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                when : "1";
                sdf_cond : "1'b1";
                cell_rise ("valley_delay_12_12") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011864950, 0.0018729900, 0.0070161900, 0.0166493450, 0.0262825000, 0.0623681500, 0.0984538000, 0.2336299000, 0.3688060000, 0.8751730000, 1.3815400000");
                    values ("0.0190973000, 0.0196878000, 0.0202854000, 0.0245720000, 0.0320567000, 0.0392975000, 0.0658127000, 0.0920777000, 0.1897860000, 0.2876010000, 0.6538000000, 1.0204400000", \
                        "0.0248234000, 0.0253909000, 0.0259678000, 0.0301419000, 0.0376756000, 0.0450122000, 0.0717453000, 0.0980917000, 0.1960130000, 0.2935610000, 0.6592160000, 1.0258900000", \
                        "0.0318788000, 0.0324701000, 0.0330298000, 0.0370435000, 0.0444446000, 0.0517562000, 0.0785636000, 0.1049690000, 0.2029700000, 0.3004710000, 0.6664630000, 1.0321600000", \
                        "0.0373260000, 0.0381202000, 0.0388842000, 0.0439996000, 0.0513844000, 0.0586133000, 0.0853814000, 0.1118100000, 0.2098310000, 0.3078310000, 0.6740570000, 1.0402100000", \
                        "0.0478519000, 0.0488976000, 0.0498753000, 0.0564993000, 0.0665057000, 0.0746897000, 0.1011950000, 0.1276120000, 0.2256930000, 0.3236550000, 0.6899960000, 1.0557800000", \
                        "0.0566617000, 0.0578937000, 0.0590851000, 0.0670274000, 0.0789714000, 0.0888236000, 0.1171290000, 0.1434530000, 0.2416040000, 0.3394210000, 0.7055430000, 1.0728200000", \
                        "0.0733792000, 0.0750369000, 0.0765889000, 0.0870935000, 0.1028950000, 0.1158190000, 0.1524970000, 0.1802790000, 0.2781610000, 0.3759590000, 0.7424230000, 1.1075600000", \
                        "0.0873448000, 0.0892757000, 0.0911556000, 0.1037810000, 0.1227960000, 0.1384070000, 0.1824200000, 0.2156150000, 0.3148810000, 0.4125010000, 0.7781640000, 1.1473000000", \
                        "0.1141940000, 0.1167050000, 0.1191740000, 0.1355560000, 0.1607780000, 0.1815500000, 0.2399150000, 0.2837590000, 0.4000670000, 0.4974410000, 0.8631210000, 1.2294800000", \
                        "0.1371050000, 0.1400280000, 0.1429000000, 0.1622900000, 0.1923610000, 0.2173160000, 0.2879680000, 0.3406830000, 0.4800580000, 0.5826870000, 0.9482490000, 1.3153300000", \
                        "0.1825260000, 0.1861950000, 0.1897980000, 0.2144960000, 0.2532140000, 0.2857660000, 0.3792090000, 0.4496090000, 0.6345650000, 0.7670150000, 1.1436100000, 1.5100100000", \
                        "0.2224150000, 0.2266730000, 0.2308620000, 0.2596470000, 0.3051590000, 0.3436520000, 0.4553670000, 0.5401860000, 0.7638980000, 0.9230900000, 1.3403800000, 1.7066400000");
                }
                cell_fall ("valley_delay_12_12") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011864950, 0.0018729900, 0.0070161900, 0.0166493450, 0.0262825000, 0.0623681500, 0.0984538000, 0.2336299000, 0.3688060000, 0.8751730000, 1.3815400000");
                    values ("0.0199294000, 0.0205580000, 0.0211608000, 0.0255250000, 0.0331205000, 0.0404093000, 0.0670414000, 0.0933668000, 0.1914010000, 0.2892140000, 0.6557290000, 1.0235000000", \
                        "0.0240664000, 0.0246620000, 0.0252537000, 0.0295843000, 0.0373039000, 0.0447322000, 0.0716473000, 0.0981033000, 0.1963480000, 0.2941840000, 0.6604530000, 1.0276200000", \
                        "0.0291946000, 0.0299036000, 0.0305877000, 0.0349269000, 0.0425424000, 0.0499794000, 0.0770565000, 0.1036220000, 0.2019750000, 0.2998520000, 0.6662270000, 1.0334100000", \
                        "0.0329207000, 0.0337484000, 0.0345363000, 0.0399428000, 0.0480641000, 0.0554341000, 0.0825224000, 0.1091440000, 0.2075940000, 0.3054950000, 0.6719700000, 1.0391600000", \
                        "0.0394129000, 0.0404762000, 0.0414761000, 0.0483805000, 0.0590543000, 0.0679669000, 0.0952878000, 0.1219140000, 0.2205400000, 0.3184830000, 0.6849830000, 1.0515600000", \
                        "0.0441684000, 0.0454083000, 0.0466098000, 0.0547678000, 0.0673689000, 0.0779133000, 0.1083020000, 0.1348000000, 0.2334130000, 0.3314860000, 0.6981040000, 1.0655100000", \
                        "0.0515976000, 0.0532139000, 0.0547419000, 0.0653011000, 0.0815033000, 0.0951268000, 0.1345370000, 0.1648510000, 0.2632730000, 0.3613150000, 0.7279620000, 1.0955500000", \
                        "0.0562127000, 0.0580796000, 0.0599090000, 0.0723668000, 0.0916634000, 0.1077950000, 0.1546780000, 0.1905070000, 0.2933470000, 0.3913790000, 0.7577800000, 1.1249200000", \
                        "0.0613012000, 0.0637441000, 0.0660802000, 0.0821255000, 0.1070910000, 0.1280820000, 0.1888290000, 0.2356270000, 0.3623000000, 0.4609490000, 0.8271910000, 1.1941500000", \
                        "0.0622950000, 0.0651339000, 0.0678977000, 0.0868737000, 0.1164580000, 0.1414370000, 0.2137570000, 0.2691500000, 0.4198040000, 0.5310140000, 0.8965290000, 1.2636600000", \
                        "0.0569277000, 0.0605314000, 0.0640497000, 0.0880798000, 0.1260460000, 0.1581530000, 0.2521130000, 0.3241880000, 0.5200760000, 0.6637050000, 1.0575800000, 1.4228500000", \
                        "0.0459043000, 0.0501072000, 0.0541879000, 0.0823221000, 0.1268570000, 0.1646760000, 0.2757630000, 0.3617010000, 0.5949740000, 0.7657590000, 1.2194200000, 1.5837500000");
                }
                rise_transition ("valley_delay_12_12") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011864950, 0.0018729900, 0.0070161900, 0.0166493450, 0.0262825000, 0.0623681500, 0.0984538000, 0.2336299000, 0.3688060000, 0.8751730000, 1.3815400000");
                    values ("0.0128659000, 0.0136232000, 0.0143822000, 0.0200774000, 0.0307120000, 0.0412352000, 0.0804044000, 0.1192410000, 0.2637460000, 0.4078820000, 0.9494670000, 1.4910200000", \
                        "0.0130471000, 0.0137784000, 0.0145199000, 0.0201822000, 0.0308343000, 0.0413765000, 0.0804838000, 0.1192910000, 0.2638040000, 0.4079110000, 0.9491000000, 1.4913000000", \
                        "0.0158790000, 0.0164030000, 0.0169716000, 0.0214778000, 0.0309789000, 0.0413837000, 0.0805063000, 0.1193060000, 0.2637810000, 0.4080900000, 0.9489040000, 1.4913500000", \
                        "0.0197862000, 0.0201579000, 0.0205823000, 0.0243279000, 0.0327675000, 0.0420907000, 0.0804728000, 0.1192830000, 0.2636740000, 0.4082370000, 0.9495130000, 1.4913200000", \
                        "0.0267488000, 0.0273616000, 0.0280460000, 0.0326775000, 0.0392937000, 0.0470901000, 0.0812676000, 0.1191730000, 0.2636630000, 0.4079630000, 0.9494640000, 1.4912800000", \
                        "0.0325330000, 0.0332688000, 0.0339682000, 0.0391027000, 0.0474982000, 0.0540708000, 0.0849691000, 0.1203970000, 0.2636410000, 0.4080320000, 0.9492720000, 1.4906300000", \
                        "0.0443553000, 0.0452121000, 0.0462453000, 0.0525239000, 0.0624021000, 0.0712257000, 0.0986514000, 0.1294050000, 0.2637490000, 0.4080650000, 0.9492600000, 1.4914100000", \
                        "0.0546857000, 0.0558434000, 0.0569538000, 0.0642740000, 0.0759134000, 0.0858865000, 0.1163060000, 0.1434200000, 0.2678550000, 0.4079470000, 0.9490140000, 1.4915700000", \
                        "0.0748000000, 0.0763469000, 0.0779621000, 0.0879745000, 0.1029330000, 0.1158460000, 0.1526300000, 0.1826760000, 0.2907560000, 0.4175470000, 0.9481760000, 1.4907600000", \
                        "0.0922682000, 0.0940705000, 0.0959110000, 0.1077520000, 0.1265830000, 0.1413890000, 0.1852700000, 0.2194100000, 0.3241710000, 0.4395860000, 0.9483730000, 1.4903200000", \
                        "0.1265530000, 0.1291630000, 0.1314860000, 0.1470160000, 0.1718900000, 0.1926760000, 0.2498320000, 0.2935930000, 0.4149780000, 0.5161510000, 0.9715810000, 1.4905000000", \
                        "0.1574390000, 0.1601830000, 0.1629140000, 0.1814520000, 0.2111560000, 0.2359580000, 0.3053340000, 0.3570400000, 0.4974450000, 0.6091130000, 1.0224100000, 1.5098100000");
                }
                fall_transition ("valley_delay_12_12") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011864950, 0.0018729900, 0.0070161900, 0.0166493450, 0.0262825000, 0.0623681500, 0.0984538000, 0.2336299000, 0.3688060000, 0.8751730000, 1.3815400000");
                    values ("0.0122126000, 0.0129204000, 0.0136067000, 0.0188743000, 0.0288156000, 0.0387340000, 0.0757235000, 0.1123970000, 0.2495270000, 0.3857100000, 0.8969860000, 1.4105000000", \
                        "0.0122997000, 0.0129197000, 0.0135821000, 0.0188741000, 0.0288539000, 0.0387962000, 0.0758611000, 0.1125420000, 0.2493400000, 0.3855860000, 0.8979100000, 1.4093600000", \
                        "0.0151782000, 0.0157005000, 0.0162034000, 0.0203485000, 0.0291784000, 0.0387325000, 0.0757698000, 0.1125110000, 0.2495350000, 0.3856690000, 0.8978440000, 1.4098000000", \
                        "0.0189169000, 0.0194984000, 0.0200543000, 0.0234488000, 0.0312153000, 0.0398263000, 0.0757035000, 0.1125930000, 0.2494610000, 0.3857190000, 0.8978040000, 1.4094400000", \
                        "0.0252059000, 0.0258765000, 0.0265787000, 0.0312986000, 0.0387058000, 0.0458026000, 0.0774270000, 0.1123420000, 0.2492330000, 0.3856930000, 0.8979010000, 1.4109500000", \
                        "0.0308580000, 0.0316449000, 0.0324404000, 0.0377739000, 0.0464305000, 0.0540047000, 0.0821028000, 0.1147580000, 0.2494670000, 0.3860150000, 0.8976450000, 1.4093500000", \
                        "0.0421539000, 0.0431602000, 0.0441585000, 0.0508542000, 0.0614487000, 0.0706263000, 0.0988424000, 0.1266630000, 0.2503360000, 0.3859560000, 0.8978030000, 1.4093100000", \
                        "0.0518821000, 0.0531109000, 0.0542968000, 0.0622489000, 0.0746584000, 0.0850650000, 0.1171850000, 0.1440100000, 0.2573220000, 0.3863700000, 0.8981460000, 1.4088400000", \
                        "0.0711348000, 0.0727414000, 0.0742783000, 0.0846961000, 0.1006930000, 0.1141080000, 0.1535780000, 0.1855090000, 0.2878720000, 0.4026070000, 0.8973780000, 1.4100600000", \
                        "0.0877901000, 0.0896346000, 0.0915303000, 0.1039610000, 0.1229860000, 0.1388380000, 0.1852160000, 0.2218840000, 0.3291090000, 0.4332980000, 0.8988880000, 1.4102700000", \
                        "0.1213940000, 0.1238050000, 0.1260510000, 0.1420760000, 0.1670360000, 0.1875810000, 0.2475070000, 0.2940300000, 0.4240710000, 0.5273770000, 0.9378470000, 1.4156100000", \
                        "0.1512090000, 0.1539640000, 0.1568050000, 0.1756640000, 0.2050390000, 0.2297400000, 0.3013030000, 0.3564980000, 0.5079490000, 0.6242940000, 1.0079400000, 1.4504300000");
                }
            }
        }
    }
}
