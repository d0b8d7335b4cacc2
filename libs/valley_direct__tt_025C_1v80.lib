/* valley_direct__tt_025C_1v80: written by valley-temp 0.1.0 (liberty stage), run sample-f92e9266c46c, from ngspice tables */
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
    lu_table_template ("valley_delay_8_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("valley_delay_9_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("valley_delay_13_13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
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
            capacitance : 0.0242338056;
            rise_capacitance : 0.0242458333;
            fall_capacitance : 0.0242217778;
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
                cell_rise ("valley_delay_13_13") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018729900, 0.0070161900, 0.0166493450, 0.0262825000, 0.0443253250, 0.0623681500, 0.0984538000, 0.1660418500, 0.2336299000, 0.3688060000, 0.8751730000, 1.3815400000");
                    values ("0.0182910000, 0.0194229000, 0.0234503000, 0.0305144000, 0.0373611000, 0.0499626000, 0.0624623000, 0.0872949000, 0.1335560000, 0.1798000000, 0.2720580000, 0.6171980000, 0.9622490000", \
                        "0.0240924000, 0.0251670000, 0.0291073000, 0.0361955000, 0.0431148000, 0.0558486000, 0.0683998000, 0.0933509000, 0.1396610000, 0.1859200000, 0.2781390000, 0.6234900000, 0.9686010000", \
                        "0.0310514000, 0.0322674000, 0.0360608000, 0.0430407000, 0.0499370000, 0.0626514000, 0.0752724000, 0.1002630000, 0.1466540000, 0.1929190000, 0.2852460000, 0.6305240000, 0.9759190000", \
                        "0.0364329000, 0.0379413000, 0.0428837000, 0.0500283000, 0.0568377000, 0.0695534000, 0.0821422000, 0.1071590000, 0.1536360000, 0.1998930000, 0.2922480000, 0.6375810000, 0.9828870000", \
                        "0.0468608000, 0.0488391000, 0.0552511000, 0.0649567000, 0.0729624000, 0.0855410000, 0.0980554000, 0.1230330000, 0.1695750000, 0.2158830000, 0.3081360000, 0.6536010000, 0.9990620000", \
                        "0.0556051000, 0.0579564000, 0.0656743000, 0.0772972000, 0.0868355000, 0.1016380000, 0.1141260000, 0.1389810000, 0.1855200000, 0.2317420000, 0.3242590000, 0.6696510000, 1.0151200000", \
                        "0.0721616000, 0.0753309000, 0.0855625000, 0.1009450000, 0.1135330000, 0.1329400000, 0.1491670000, 0.1760390000, 0.2223430000, 0.2686090000, 0.3611070000, 0.7067300000, 1.0520800000", \
                        "0.0860190000, 0.0898246000, 0.1021070000, 0.1207180000, 0.1359440000, 0.1593060000, 0.1787290000, 0.2109380000, 0.2593700000, 0.3055550000, 0.3979280000, 0.7436440000, 1.0889800000", \
                        "0.1127230000, 0.1176300000, 0.1336670000, 0.1583780000, 0.1785430000, 0.2097910000, 0.2356410000, 0.2781330000, 0.3405970000, 0.3911670000, 0.4833140000, 0.8286900000, 1.1742500000", \
                        "0.1354990000, 0.1412150000, 0.1602260000, 0.1896500000, 0.2141180000, 0.2517880000, 0.2831000000, 0.3347050000, 0.4095820000, 0.4700820000, 0.5689610000, 0.9139740000, 1.2593200000", \
                        "0.1590850000, 0.1655730000, 0.1874520000, 0.2214010000, 0.2500140000, 0.2940620000, 0.3310890000, 0.3915600000, 0.4795320000, 0.5502480000, 0.6644590000, 1.0127800000, 1.3578500000", \
                        "0.1806900000, 0.1879070000, 0.2121950000, 0.2502530000, 0.2821700000, 0.3320630000, 0.3737680000, 0.4423650000, 0.5423840000, 0.6221960000, 0.7511570000, 1.1114900000, 1.4560900000", \
                        "0.2204410000, 0.2288330000, 0.2570830000, 0.3018530000, 0.3395210000, 0.3991280000, 0.4493020000, 0.5321050000, 0.6534130000, 0.7500150000, 0.9051930000, 1.3088300000, 1.6534900000");
                }
                cell_fall ("valley_delay_13_13") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018729900, 0.0070161900, 0.0166493450, 0.0262825000, 0.0443253250, 0.0623681500, 0.0984538000, 0.1660418500, 0.2336299000, 0.3688060000, 0.8751730000, 1.3815400000");
                    values ("0.0190323000, 0.0201876000, 0.0243030000, 0.0314878000, 0.0383982000, 0.0510632000, 0.0636016000, 0.0885544000, 0.1350640000, 0.1814520000, 0.2741220000, 0.6208300000, 0.9674270000", \
                        "0.0232373000, 0.0243521000, 0.0284318000, 0.0357245000, 0.0427566000, 0.0555953000, 0.0682580000, 0.0933187000, 0.1399540000, 0.1863890000, 0.2790300000, 0.6256700000, 0.9724440000", \
                        "0.0282304000, 0.0295769000, 0.0338519000, 0.0410243000, 0.0480558000, 0.0609752000, 0.0736996000, 0.0988652000, 0.1455890000, 0.1920460000, 0.2848090000, 0.6315030000, 0.9780090000", \
                        "0.0318660000, 0.0334402000, 0.0386811000, 0.0466157000, 0.0535636000, 0.0664521000, 0.0791882000, 0.1044080000, 0.1511840000, 0.1976620000, 0.2904380000, 0.6373130000, 0.9839660000", \
                        "0.0382224000, 0.0402137000, 0.0469193000, 0.0572750000, 0.0659215000, 0.0794004000, 0.0920612000, 0.1172390000, 0.1640860000, 0.2106540000, 0.3035180000, 0.6504360000, 0.9970390000", \
                        "0.0428696000, 0.0452356000, 0.0531416000, 0.0653952000, 0.0756160000, 0.0916543000, 0.1051750000, 0.1302130000, 0.1770390000, 0.2235800000, 0.3164960000, 0.6634760000, 1.0101600000", \
                        "0.0500692000, 0.0531007000, 0.0633909000, 0.0791732000, 0.0924166000, 0.1131710000, 0.1307090000, 0.1601620000, 0.2070960000, 0.2535810000, 0.3465460000, 0.6933140000, 1.0400000000", \
                        "0.0544694000, 0.0580722000, 0.0702178000, 0.0890558000, 0.1048290000, 0.1294400000, 0.1503060000, 0.1852050000, 0.2375330000, 0.2838060000, 0.3766030000, 0.7235180000, 1.0701600000", \
                        "0.0592762000, 0.0639118000, 0.0796221000, 0.1039610000, 0.1244670000, 0.1565500000, 0.1836970000, 0.2290960000, 0.2967320000, 0.3521140000, 0.4465020000, 0.7930040000, 1.1396900000", \
                        "0.0600344000, 0.0655935000, 0.0839502000, 0.1129510000, 0.1371200000, 0.1754410000, 0.2077010000, 0.2617940000, 0.3425650000, 0.4080940000, 0.5163200000, 0.8628510000, 1.2092700000", \
                        "0.0580967000, 0.0643875000, 0.0855123000, 0.1188020000, 0.1468460000, 0.1913420000, 0.2285740000, 0.2915250000, 0.3850950000, 0.4612340000, 0.5859480000, 0.9437960000, 1.2896700000", \
                        "0.0542071000, 0.0611317000, 0.0847681000, 0.1217470000, 0.1532050000, 0.2026900000, 0.2447570000, 0.3153090000, 0.4201880000, 0.5057880000, 0.6456780000, 1.0245700000, 1.3699700000", \
                        "0.0427937000, 0.0509041000, 0.0785108000, 0.1219840000, 0.1591140000, 0.2175570000, 0.2676570000, 0.3513140000, 0.4764880000, 0.5787990000, 0.7453860000, 1.1855800000, 1.5321500000");
                }
                rise_transition ("valley_delay_13_13") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018729900, 0.0070161900, 0.0166493450, 0.0262825000, 0.0443253250, 0.0623681500, 0.0984538000, 0.1660418500, 0.2336299000, 0.3688060000, 0.8751730000, 1.3815400000");
                    values ("0.0120661000, 0.0134979000, 0.0188349000, 0.0288282000, 0.0387708000, 0.0571893000, 0.0756146000, 0.1120620000, 0.1803220000, 0.2480490000, 0.3838680000, 0.8924260000, 1.4013000000", \
                        "0.0122974000, 0.0136529000, 0.0189528000, 0.0289360000, 0.0388918000, 0.0572997000, 0.0757130000, 0.1122320000, 0.1803140000, 0.2483000000, 0.3841500000, 0.8922710000, 1.4007700000", \
                        "0.0153773000, 0.0163499000, 0.0204927000, 0.0292189000, 0.0388710000, 0.0573394000, 0.0757306000, 0.1121660000, 0.1802710000, 0.2480920000, 0.3839180000, 0.8929400000, 1.4012800000", \
                        "0.0193814000, 0.0200443000, 0.0233944000, 0.0312076000, 0.0398281000, 0.0573660000, 0.0757248000, 0.1121590000, 0.1803730000, 0.2482620000, 0.3841140000, 0.8929070000, 1.4015300000", \
                        "0.0260485000, 0.0272498000, 0.0316225000, 0.0378875000, 0.0450539000, 0.0603517000, 0.0768372000, 0.1121020000, 0.1802320000, 0.2483320000, 0.3840540000, 0.8929030000, 1.4005100000", \
                        "0.0318268000, 0.0331649000, 0.0380527000, 0.0459538000, 0.0522969000, 0.0657161000, 0.0808262000, 0.1137550000, 0.1801700000, 0.2484130000, 0.3843000000, 0.8927560000, 1.4006400000", \
                        "0.0435892000, 0.0454546000, 0.0514057000, 0.0609345000, 0.0692330000, 0.0826051000, 0.0951309000, 0.1234290000, 0.1834780000, 0.2486770000, 0.3842460000, 0.8929780000, 1.4014200000", \
                        "0.0538910000, 0.0560991000, 0.0633061000, 0.0744446000, 0.0838500000, 0.0990866000, 0.1125830000, 0.1378740000, 0.1925930000, 0.2532020000, 0.3841810000, 0.8932400000, 1.4011600000", \
                        "0.0739950000, 0.0769925000, 0.0866546000, 0.1012670000, 0.1136600000, 0.1326840000, 0.1490420000, 0.1773490000, 0.2249400000, 0.2770280000, 0.3953910000, 0.8934230000, 1.4021000000", \
                        "0.0913207000, 0.0947081000, 0.1063410000, 0.1246710000, 0.1392930000, 0.1620660000, 0.1811690000, 0.2136890000, 0.2645380000, 0.3121550000, 0.4184260000, 0.8935980000, 1.4007300000", \
                        "0.1088860000, 0.1129660000, 0.1271680000, 0.1482200000, 0.1659920000, 0.1927850000, 0.2148250000, 0.2520860000, 0.3087490000, 0.3577870000, 0.4547540000, 0.9027840000, 1.4022800000", \
                        "0.1256220000, 0.1301390000, 0.1453800000, 0.1700790000, 0.1901010000, 0.2204670000, 0.2451320000, 0.2871410000, 0.3500600000, 0.4028130000, 0.4979000000, 0.9184100000, 1.4047000000", \
                        "0.1560120000, 0.1614430000, 0.1798210000, 0.2085350000, 0.2325490000, 0.2704540000, 0.3012710000, 0.3516510000, 0.4252640000, 0.4862320000, 0.5902490000, 0.9733130000, 1.4272200000");
                }
                fall_transition ("valley_delay_13_13") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018729900, 0.0070161900, 0.0166493450, 0.0262825000, 0.0443253250, 0.0623681500, 0.0984538000, 0.1660418500, 0.2336299000, 0.3688060000, 0.8751730000, 1.3815400000");
                    values ("0.0114024000, 0.0127024000, 0.0176289000, 0.0269442000, 0.0361851000, 0.0535242000, 0.0708135000, 0.1052360000, 0.1692560000, 0.2332190000, 0.3608350000, 0.8384380000, 1.3160500000", \
                        "0.0116441000, 0.0128111000, 0.0176245000, 0.0269518000, 0.0362748000, 0.0535670000, 0.0709256000, 0.1052890000, 0.1693150000, 0.2332420000, 0.3606850000, 0.8376950000, 1.3158200000", \
                        "0.0147468000, 0.0156202000, 0.0193811000, 0.0275045000, 0.0362524000, 0.0536367000, 0.0708595000, 0.1053450000, 0.1693300000, 0.2332800000, 0.3608110000, 0.8381540000, 1.3150800000", \
                        "0.0183164000, 0.0193765000, 0.0226465000, 0.0296871000, 0.0376550000, 0.0537211000, 0.0708505000, 0.1053310000, 0.1692450000, 0.2333020000, 0.3609270000, 0.8385150000, 1.3159400000", \
                        "0.0246041000, 0.0258795000, 0.0304175000, 0.0375697000, 0.0439568000, 0.0577930000, 0.0728186000, 0.1053920000, 0.1693570000, 0.2331150000, 0.3606690000, 0.8383570000, 1.3147700000", \
                        "0.0302121000, 0.0317431000, 0.0368993000, 0.0451143000, 0.0522426000, 0.0643548000, 0.0780871000, 0.1081570000, 0.1693560000, 0.2332330000, 0.3608440000, 0.8376770000, 1.3160600000", \
                        "0.0414387000, 0.0433562000, 0.0498324000, 0.0600407000, 0.0687154000, 0.0828667000, 0.0954804000, 0.1207070000, 0.1753310000, 0.2347620000, 0.3609760000, 0.8388030000, 1.3158200000", \
                        "0.0510982000, 0.0533793000, 0.0611446000, 0.0730965000, 0.0832020000, 0.0994072000, 0.1135910000, 0.1386330000, 0.1874610000, 0.2427300000, 0.3618370000, 0.8386860000, 1.3160200000", \
                        "0.0701838000, 0.0731871000, 0.0833328000, 0.0987837000, 0.1116300000, 0.1322250000, 0.1497010000, 0.1800340000, 0.2280180000, 0.2746120000, 0.3804430000, 0.8391250000, 1.3168900000", \
                        "0.0866268000, 0.0902735000, 0.1022800000, 0.1209710000, 0.1364300000, 0.1606310000, 0.1810650000, 0.2162730000, 0.2703580000, 0.3174880000, 0.4125260000, 0.8427220000, 1.3164700000", \
                        "0.1039460000, 0.1080750000, 0.1221320000, 0.1435800000, 0.1617410000, 0.1894780000, 0.2134970000, 0.2534110000, 0.3143390000, 0.3666510000, 0.4584380000, 0.8588710000, 1.3182200000", \
                        "0.1200470000, 0.1246610000, 0.1401180000, 0.1645440000, 0.1848110000, 0.2162100000, 0.2428320000, 0.2876340000, 0.3551520000, 0.4119560000, 0.5099910000, 0.8856780000, 1.3263000000", \
                        "0.1498490000, 0.1552470000, 0.1733250000, 0.2022130000, 0.2262310000, 0.2640760000, 0.2956580000, 0.3491040000, 0.4277880000, 0.4936420000, 0.6048670000, 0.9602800000, 1.3675900000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__buf";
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
            capacitance : 0.0021427722;
            rise_capacitance : 0.0021433500;
            fall_capacitance : 0.0021421944;
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1115720191;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                when : "1";
                sdf_cond : "1'b1";
                cell_rise ("valley_delay_9_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0526420000, 0.0602196000, 0.0785516000, 0.1239090000, 0.2380050000, 0.5265760000, 1.2556800000", \
                        "0.0572909000, 0.0648342000, 0.0832253000, 0.1286880000, 0.2428900000, 0.5313080000, 1.2606000000", \
                        "0.0680604000, 0.0756042000, 0.0940267000, 0.1396760000, 0.2540510000, 0.5426880000, 1.2718500000", \
                        "0.0859719000, 0.0936636000, 0.1122880000, 0.1580840000, 0.2726040000, 0.5614080000, 1.2905900000", \
                        "0.1084420000, 0.1164330000, 0.1352000000, 0.1812710000, 0.2960810000, 0.5850850000, 1.3144000000", \
                        "0.1220880000, 0.1305730000, 0.1497260000, 0.1956920000, 0.3107540000, 0.5998420000, 1.3291900000", \
                        "0.1294330000, 0.1384630000, 0.1581610000, 0.2041210000, 0.3190350000, 0.6082050000, 1.3378000000", \
                        "0.1334610000, 0.1439710000, 0.1653020000, 0.2118510000, 0.3267320000, 0.6160110000, 1.3454300000", \
                        "0.1275200000, 0.1393050000, 0.1626650000, 0.2102770000, 0.3248150000, 0.6143670000, 1.3431600000");
                }
                cell_fall ("valley_delay_9_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0645747000, 0.0695429000, 0.0801786000, 0.1030020000, 0.1560060000, 0.2883640000, 0.6221860000", \
                        "0.0697871000, 0.0747609000, 0.0854029000, 0.1082450000, 0.1612680000, 0.2936350000, 0.6276030000", \
                        "0.0830882000, 0.0880481000, 0.0987129000, 0.1216110000, 0.1746690000, 0.3070630000, 0.6406380000", \
                        "0.1144480000, 0.1194600000, 0.1302600000, 0.1532750000, 0.2064620000, 0.3387830000, 0.6723930000", \
                        "0.1708820000, 0.1767630000, 0.1888460000, 0.2134140000, 0.2674960000, 0.3996880000, 0.7335780000", \
                        "0.2200830000, 0.2269110000, 0.2404570000, 0.2665580000, 0.3216490000, 0.4544340000, 0.7887210000", \
                        "0.2611900000, 0.2687880000, 0.2837740000, 0.3114350000, 0.3675430000, 0.5005780000, 0.8343450000", \
                        "0.3406260000, 0.3496760000, 0.3672090000, 0.3985340000, 0.4571610000, 0.5903440000, 0.9247350000", \
                        "0.4089790000, 0.4190760000, 0.4387060000, 0.4731520000, 0.5343970000, 0.6680970000, 1.0027800000");
                }
                rise_transition ("valley_delay_9_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0261972000, 0.0360167000, 0.0612610000, 0.1258500000, 0.2889150000, 0.7013040000, 1.7437500000", \
                        "0.0262018000, 0.0360359000, 0.0612538000, 0.1257570000, 0.2889380000, 0.7015980000, 1.7433400000", \
                        "0.0262788000, 0.0360647000, 0.0612939000, 0.1257850000, 0.2888340000, 0.7012190000, 1.7435700000", \
                        "0.0274064000, 0.0369335000, 0.0617390000, 0.1258560000, 0.2889100000, 0.7010220000, 1.7435700000", \
                        "0.0299704000, 0.0388765000, 0.0628808000, 0.1266130000, 0.2894290000, 0.7018200000, 1.7433200000", \
                        "0.0332696000, 0.0415761000, 0.0643819000, 0.1269310000, 0.2899110000, 0.7020660000, 1.7444000000", \
                        "0.0365692000, 0.0444927000, 0.0661620000, 0.1275340000, 0.2902290000, 0.7022360000, 1.7446400000", \
                        "0.0438104000, 0.0514620000, 0.0713186000, 0.1294150000, 0.2903750000, 0.7026320000, 1.7446500000", \
                        "0.0501333000, 0.0580254000, 0.0769032000, 0.1320340000, 0.2907670000, 0.7030550000, 1.7433100000");
                }
                fall_transition ("valley_delay_9_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0172393000, 0.0216145000, 0.0320245000, 0.0578028000, 0.1251160000, 0.3002490000, 0.7436660000", \
                        "0.0172383000, 0.0216184000, 0.0320224000, 0.0578390000, 0.1250230000, 0.3002370000, 0.7440970000", \
                        "0.0172881000, 0.0216427000, 0.0320841000, 0.0577856000, 0.1251590000, 0.3000950000, 0.7440570000", \
                        "0.0178880000, 0.0221231000, 0.0323803000, 0.0579626000, 0.1250990000, 0.2999390000, 0.7439150000", \
                        "0.0227217000, 0.0268009000, 0.0366286000, 0.0611914000, 0.1266120000, 0.3000740000, 0.7436470000", \
                        "0.0275890000, 0.0317898000, 0.0412344000, 0.0648150000, 0.1287240000, 0.3008660000, 0.7441430000", \
                        "0.0317205000, 0.0361350000, 0.0456089000, 0.0684026000, 0.1305370000, 0.3019730000, 0.7444510000", \
                        "0.0392151000, 0.0442109000, 0.0544319000, 0.0764374000, 0.1351650000, 0.3031000000, 0.7450900000", \
                        "0.0450030000, 0.0506375000, 0.0616333000, 0.0837327000, 0.1398940000, 0.3047190000, 0.7457020000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__and2_1") {
        area : 6.2560000000;
        cell_footprint : "sky130_fd_sc_hd__and2";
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
            capacitance : 0.0017793083;
            rise_capacitance : 0.0017803000;
            fall_capacitance : 0.0017783167;
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0016563417;
            rise_capacitance : 0.0016631167;
            fall_capacitance : 0.0016495667;
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1369188960;
            max_transition : 1.5000000000;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("valley_delay_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0780876000, 0.0854720000, 0.1030120000, 0.1455630000, 0.2540590000, 0.5364970000, 1.2734500000", \
                        "0.0824718000, 0.0898454000, 0.1073890000, 0.1499580000, 0.2584640000, 0.5408760000, 1.2781300000", \
                        "0.0928536000, 0.1001810000, 0.1176830000, 0.1602550000, 0.2688680000, 0.5513790000, 1.2886200000", \
                        "0.1152940000, 0.1226660000, 0.1402370000, 0.1828960000, 0.2916280000, 0.5742860000, 1.3116600000", \
                        "0.1474650000, 0.1552240000, 0.1733200000, 0.2165820000, 0.3257010000, 0.6083350000, 1.3458300000", \
                        "0.1833240000, 0.1920950000, 0.2114310000, 0.2551900000, 0.3645660000, 0.6478080000, 1.3853700000", \
                        "0.1987440000, 0.2089140000, 0.2302500000, 0.2753260000, 0.3842100000, 0.6677580000, 1.4057700000", \
                        "0.2010720000, 0.2125250000, 0.2361230000, 0.2830080000, 0.3920880000, 0.6754800000, 1.4130900000");
                }
                cell_fall ("valley_delay_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1060750000, 0.1116540000, 0.1237260000, 0.1484260000, 0.2013460000, 0.3285000000, 0.6579800000", \
                        "0.1110830000, 0.1166700000, 0.1286910000, 0.1534230000, 0.2063190000, 0.3335340000, 0.6629790000", \
                        "0.1237820000, 0.1293250000, 0.1413650000, 0.1660850000, 0.2190130000, 0.3461830000, 0.6753600000", \
                        "0.1555150000, 0.1610390000, 0.1730400000, 0.1978180000, 0.2507740000, 0.3780510000, 0.7073660000", \
                        "0.2276960000, 0.2335590000, 0.2459200000, 0.2710630000, 0.3243520000, 0.4516990000, 0.7813180000", \
                        "0.3523480000, 0.3598460000, 0.3751070000, 0.4042530000, 0.4609960000, 0.5896800000, 0.9190770000", \
                        "0.4620960000, 0.4709050000, 0.4890510000, 0.5224090000, 0.5830920000, 0.7135930000, 1.0429300000", \
                        "0.5552150000, 0.5650630000, 0.5852930000, 0.6223220000, 0.6871570000, 0.8196260000, 1.1493100000");
                }
                rise_transition ("valley_delay_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0320106000, 0.0401081000, 0.0614214000, 0.1188600000, 0.2725060000, 0.6757390000, 1.7288300000", \
                        "0.0320597000, 0.0401087000, 0.0614294000, 0.1188600000, 0.2726220000, 0.6761460000, 1.7295200000", \
                        "0.0320579000, 0.0401311000, 0.0614402000, 0.1187920000, 0.2726050000, 0.6756990000, 1.7299200000", \
                        "0.0328110000, 0.0407352000, 0.0618011000, 0.1189570000, 0.2725030000, 0.6761830000, 1.7301300000", \
                        "0.0358151000, 0.0435361000, 0.0641311000, 0.1205760000, 0.2731020000, 0.6761880000, 1.7287600000", \
                        "0.0437000000, 0.0504901000, 0.0691128000, 0.1227500000, 0.2745510000, 0.6770890000, 1.7306700000", \
                        "0.0522492000, 0.0591270000, 0.0761528000, 0.1262870000, 0.2750610000, 0.6781960000, 1.7304900000", \
                        "0.0598035000, 0.0667887000, 0.0833185000, 0.1306450000, 0.2757780000, 0.6783300000, 1.7314300000");
                }
                fall_transition ("valley_delay_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0252119000, 0.0291422000, 0.0387767000, 0.0619657000, 0.1217510000, 0.2852740000, 0.7232590000", \
                        "0.0252320000, 0.0291777000, 0.0387493000, 0.0619897000, 0.1218010000, 0.2853890000, 0.7231550000", \
                        "0.0252327000, 0.0292056000, 0.0387760000, 0.0620148000, 0.1218000000, 0.2852720000, 0.7231560000", \
                        "0.0252970000, 0.0292818000, 0.0388681000, 0.0619674000, 0.1217880000, 0.2852110000, 0.7231760000", \
                        "0.0281096000, 0.0317676000, 0.0407582000, 0.0632011000, 0.1222040000, 0.2853910000, 0.7233500000", \
                        "0.0388500000, 0.0428496000, 0.0521159000, 0.0732772000, 0.1289790000, 0.2876880000, 0.7233460000", \
                        "0.0483897000, 0.0530045000, 0.0628898000, 0.0839414000, 0.1368070000, 0.2914570000, 0.7240960000", \
                        "0.0559547000, 0.0611812000, 0.0719282000, 0.0933405000, 0.1445740000, 0.2946850000, 0.7249850000");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("valley_delay_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0828861000, 0.0902382000, 0.1076980000, 0.1500050000, 0.2581380000, 0.5403540000, 1.2775800000", \
                        "0.0874133000, 0.0947538000, 0.1122120000, 0.1545840000, 0.2627650000, 0.5449290000, 1.2821600000", \
                        "0.0967231000, 0.1040530000, 0.1215150000, 0.1639080000, 0.2721970000, 0.5544150000, 1.2916500000", \
                        "0.1163560000, 0.1237180000, 0.1412390000, 0.1838040000, 0.2922830000, 0.5746800000, 1.3117000000", \
                        "0.1483320000, 0.1561410000, 0.1743070000, 0.2174090000, 0.3261900000, 0.6088250000, 1.3457200000", \
                        "0.1872180000, 0.1960200000, 0.2156250000, 0.2597050000, 0.3687550000, 0.6516410000, 1.3891500000", \
                        "0.2063320000, 0.2164030000, 0.2378470000, 0.2835650000, 0.3928860000, 0.6759700000, 1.4133300000", \
                        "0.2120140000, 0.2232070000, 0.2467760000, 0.2943410000, 0.4040710000, 0.6872720000, 1.4241300000");
                }
                cell_fall ("valley_delay_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1180570000, 0.1236700000, 0.1357580000, 0.1605750000, 0.2136080000, 0.3410100000, 0.6704650000", \
                        "0.1234690000, 0.1291070000, 0.1411820000, 0.1660110000, 0.2190650000, 0.3465320000, 0.6761910000", \
                        "0.1368230000, 0.1424370000, 0.1545430000, 0.1793520000, 0.2324380000, 0.3598030000, 0.6892270000", \
                        "0.1691440000, 0.1747260000, 0.1867990000, 0.2116580000, 0.2647900000, 0.3922200000, 0.7216450000", \
                        "0.2440690000, 0.2497030000, 0.2618690000, 0.2868810000, 0.3401410000, 0.4676590000, 0.7975080000", \
                        "0.3803320000, 0.3874960000, 0.4022390000, 0.4305150000, 0.4866210000, 0.6150700000, 0.9444680000", \
                        "0.5006390000, 0.5091070000, 0.5264960000, 0.5586720000, 0.6183370000, 0.7484000000, 1.0780800000", \
                        "0.6023580000, 0.6119230000, 0.6314800000, 0.6671190000, 0.7303280000, 0.8620720000, 1.1920800000");
                }
                rise_transition ("valley_delay_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0320540000, 0.0401450000, 0.0614544000, 0.1188060000, 0.2725800000, 0.6757300000, 1.7302900000", \
                        "0.0320528000, 0.0401294000, 0.0614428000, 0.1188880000, 0.2725120000, 0.6760750000, 1.7303300000", \
                        "0.0320596000, 0.0401486000, 0.0614589000, 0.1188290000, 0.2726190000, 0.6760580000, 1.7303500000", \
                        "0.0325708000, 0.0405579000, 0.0617205000, 0.1189740000, 0.2725870000, 0.6758830000, 1.7298100000", \
                        "0.0353962000, 0.0431885000, 0.0638377000, 0.1200710000, 0.2728910000, 0.6762980000, 1.7290200000", \
                        "0.0421289000, 0.0494094000, 0.0687802000, 0.1226560000, 0.2739110000, 0.6766910000, 1.7302000000", \
                        "0.0497642000, 0.0569575000, 0.0750476000, 0.1262120000, 0.2747740000, 0.6772930000, 1.7293700000", \
                        "0.0565582000, 0.0640291000, 0.0816993000, 0.1304460000, 0.2758170000, 0.6774550000, 1.7306400000");
                }
                fall_transition ("valley_delay_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0261466000, 0.0300880000, 0.0396137000, 0.0626377000, 0.1222770000, 0.2856590000, 0.7232830000", \
                        "0.0261171000, 0.0300843000, 0.0395938000, 0.0626015000, 0.1222250000, 0.2853700000, 0.7233370000", \
                        "0.0261402000, 0.0300752000, 0.0396133000, 0.0626357000, 0.1222940000, 0.2856490000, 0.7232380000", \
                        "0.0261639000, 0.0301045000, 0.0396152000, 0.0625938000, 0.1222050000, 0.2857140000, 0.7232500000", \
                        "0.0273802000, 0.0311374000, 0.0403321000, 0.0631295000, 0.1224140000, 0.2856370000, 0.7234050000", \
                        "0.0376052000, 0.0413415000, 0.0503814000, 0.0714591000, 0.1276700000, 0.2873380000, 0.7234100000", \
                        "0.0470452000, 0.0513179000, 0.0606021000, 0.0810582000, 0.1347800000, 0.2902200000, 0.7243750000", \
                        "0.0547492000, 0.0595788000, 0.0693773000, 0.0900104000, 0.1417090000, 0.2937200000, 0.7246770000");
                }
            }
        }
    }
}
