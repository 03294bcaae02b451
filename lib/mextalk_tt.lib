/* Written by `mextalk liberty --corner tt` from the cells stage's ngspice runs; regenerate it, never edit it. */
/* steady_state_current tables give the current out of the output pin against its voltage to ground. */
library ("mextalk_tt") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  lu_table_template (delay_15x18) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
  }
  lu_table_template (delay_15x20) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
  }
  iv_lut_template (iv_25) {
    variable_1 : iv_output_voltage;
    index_1 ("-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2, 2.1");
  }
  cell ("sky130_fd_sc_hd__inv_2") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0041126;
      rise_capacitance : 0.004112612;
      fall_capacitance : 0.004112588;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.331431;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_15x18) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.000988205, 0.00147641, 0.002197203, 0.002917995, 0.003638787, 0.00435958, 0.006487935, 0.00861629, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
          values ("0.01500951, 0.01717873, 0.01929051, 0.02232666, 0.02528515, 0.02819266, 0.03105471, 0.03932921, 0.04745263, 0.06346788, 0.08686571, 0.1101457, 0.1565569, 0.2249721, 0.29331, 0.4300119, 0.833258, 1.236641", \
                  "0.02092824, 0.02291214, 0.02488656, 0.02777473, 0.03063761, 0.03348878, 0.03630895, 0.04456492, 0.05271353, 0.06883086, 0.0923627, 0.1157433, 0.1622837, 0.2307901, 0.2992007, 0.4359569, 0.8394192, 1.242782", \
                  "0.03174767, 0.03488737, 0.03764329, 0.04123422, 0.044422, 0.04715668, 0.04988976, 0.05795793, 0.06601671, 0.08205721, 0.1055987, 0.1290375, 0.175704, 0.2443483, 0.3128391, 0.4496668, 0.8532665, 1.256591", \
                  "0.04107505, 0.04525235, 0.04889826, 0.05362774, 0.05780315, 0.06158772, 0.06506861, 0.07407446, 0.08202224, 0.09792024, 0.121358, 0.144765, 0.1914464, 0.2601399, 0.3286962, 0.4655666, 0.8693446, 1.272849", \
                  "0.0489284, 0.05398069, 0.05839815, 0.06411763, 0.06916189, 0.07371212, 0.0778927, 0.08870454, 0.09797723, 0.1140592, 0.13739, 0.1607448, 0.207352, 0.2760384, 0.3446115, 0.481569, 0.8853161, 1.288797", \
                  "0.06410837, 0.07083657, 0.07673146, 0.08437224, 0.09109954, 0.0971731, 0.1027364, 0.117068, 0.1292688, 0.1498482, 0.1748039, 0.1980024, 0.2444712, 0.3130263, 0.3815618, 0.5185208, 0.9223881, 1.325975", \
                  "0.077191, 0.08523262, 0.09230681, 0.1015147, 0.1096529, 0.1169976, 0.1237299, 0.1410727, 0.1558082, 0.1805627, 0.2103954, 0.2355901, 0.2818922, 0.3503004, 0.4188029, 0.5556481, 0.9595082, 1.363232", \
                  "0.09091833, 0.1001825, 0.1083668, 0.1190758, 0.1285842, 0.1372007, 0.1450937, 0.1654661, 0.1827904, 0.2118401, 0.2467158, 0.2760053, 0.32522, 0.3934977, 0.4618351, 0.5986123, 1.002535, 1.40608", \
                  "0.1037893, 0.1140551, 0.1231812, 0.1351722, 0.1458441, 0.15555, 0.1644609, 0.1875195, 0.2071558, 0.2400955, 0.2795639, 0.3126188, 0.3677369, 0.4368526, 0.505082, 0.641793, 1.04537, 1.448928", \
                  "0.1160757, 0.127214, 0.1371438, 0.1502314, 0.1619582, 0.1725983, 0.182434, 0.2078957, 0.2296317, 0.266135, 0.309872, 0.346415, 0.4072036, 0.4802724, 0.5484276, 0.6849235, 1.088409, 1.491998", \
                  "0.1279342, 0.1398493, 0.1505248, 0.1645705, 0.1772111, 0.1887063, 0.1993729, 0.2270073, 0.2506698, 0.2904692, 0.3381732, 0.3780335, 0.4441387, 0.5231696, 0.5918549, 0.7282411, 1.131643, 1.534967", \
                  "0.1541625, 0.1675969, 0.1796609, 0.1956653, 0.210102, 0.2233301, 0.2355784, 0.2676067, 0.295188, 0.3417799, 0.397802, 0.4445722, 0.5220328, 0.6141485, 0.6912309, 0.8282573, 1.231214, 1.634352", \
                  "0.1792874, 0.1940082, 0.2072926, 0.2249084, 0.2408333, 0.2554871, 0.2691149, 0.304867, 0.3357813, 0.3882967, 0.4516759, 0.5046861, 0.5924522, 0.6965339, 0.7832793, 0.9284382, 1.330903, 1.734029", \
                  "0.2037183, 0.2195253, 0.2338099, 0.2528654, 0.2701474, 0.2860172, 0.3008144, 0.3397999, 0.3736515, 0.4314188, 0.5014323, 0.560161, 0.6573795, 0.7725531, 0.868334, 1.027351, 1.430901, 1.833603", \
                  "0.2276271, 0.2443838, 0.2595836, 0.2798986, 0.2983183, 0.3153354, 0.3311743, 0.3730405, 0.4095223, 0.4720229, 0.5480876, 0.6120168, 0.7180535, 0.8436477, 0.9479077, 1.120564, 1.53088, 1.933388");
        }
        rise_transition (delay_15x18) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.000988205, 0.00147641, 0.002197203, 0.002917995, 0.003638787, 0.00435958, 0.006487935, 0.00861629, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
          values ("0.008668225, 0.01122722, 0.0137943, 0.01758355, 0.02136571, 0.02515069, 0.02893584, 0.04009886, 0.05127, 0.07358971, 0.1065754, 0.1395163, 0.2054412, 0.3028963, 0.40012, 0.5947829, 1.169846, 1.744811", \
                  "0.009454403, 0.01157127, 0.01384077, 0.01759006, 0.02136863, 0.02515295, 0.02893639, 0.04010022, 0.05127136, 0.07359368, 0.1065987, 0.1395859, 0.2054403, 0.3028011, 0.4001628, 0.5947656, 1.169607, 1.744946", \
                  "0.015604, 0.0178778, 0.01936103, 0.02183541, 0.02463936, 0.02762419, 0.03079458, 0.04074928, 0.05133367, 0.0735955, 0.106553, 0.1395085, 0.205441, 0.3028914, 0.4001531, 0.5947695, 1.169863, 1.74478", \
                  "0.02076132, 0.02352879, 0.02597371, 0.02922106, 0.03220504, 0.03446308, 0.03698711, 0.04529895, 0.05455541, 0.07463519, 0.1065798, 0.1395191, 0.2054355, 0.3028062, 0.400113, 0.5948918, 1.169604, 1.744645", \
                  "0.02542019, 0.02872032, 0.03159687, 0.03524141, 0.03865353, 0.04171075, 0.044718, 0.05198486, 0.06006506, 0.07829633, 0.1079842, 0.1397135, 0.2054335, 0.3027951, 0.4000762, 0.5948377, 1.169997, 1.744688", \
                  "0.03476537, 0.03914163, 0.04290976, 0.04762604, 0.05203154, 0.0557516, 0.05944461, 0.06868182, 0.07707181, 0.09193325, 0.1173732, 0.1456621, 0.2067219, 0.3027786, 0.4001231, 0.5947121, 1.169935, 1.744831", \
                  "0.04253323, 0.04788193, 0.05251403, 0.05830016, 0.06357999, 0.06807198, 0.07239854, 0.08325366, 0.09286494, 0.1092837, 0.1316035, 0.1568443, 0.2131331, 0.304085, 0.4001408, 0.5948277, 1.169393, 1.74503", \
                  "0.05043987, 0.05672266, 0.06216412, 0.06915206, 0.07528639, 0.08077405, 0.08575644, 0.09860946, 0.1094637, 0.1280819, 0.151279, 0.1738086, 0.2250069, 0.3102861, 0.4018563, 0.5950122, 1.17, 1.744911", \
                  "0.05761632, 0.06470534, 0.0709327, 0.0789513, 0.08596142, 0.09214092, 0.09781853, 0.1124738, 0.1246857, 0.1454578, 0.171051, 0.1933843, 0.2403131, 0.3202604, 0.4076958, 0.5949415, 1.169494, 1.744076", \
                  "0.06429456, 0.07206368, 0.07885816, 0.0878204, 0.09559398, 0.1025872, 0.1089178, 0.1251369, 0.1388414, 0.1616377, 0.1894283, 0.213496, 0.25805, 0.3332044, 0.416726, 0.5976009, 1.169562, 1.744651", \
                  "0.07068283, 0.07897937, 0.08641549, 0.09607652, 0.1046337, 0.1123345, 0.1193061, 0.1370882, 0.1519457, 0.1770524, 0.2068981, 0.2325274, 0.2773335, 0.3482765, 0.4281527, 0.6031063, 1.169945, 1.744328", \
                  "0.08450503, 0.09380813, 0.1022742, 0.1135042, 0.1234823, 0.1326101, 0.1408578, 0.161969, 0.1798471, 0.2092221, 0.2440465, 0.2735059, 0.3235182, 0.3891379, 0.4613657, 0.6236319, 1.169563, 1.744053", \
                  "0.0975725, 0.1076827, 0.1169824, 0.1295044, 0.1406846, 0.1508446, 0.1602487, 0.184418, 0.2047792, 0.2384401, 0.278417, 0.3110753, 0.3664796, 0.4352326, 0.501347, 0.6523265, 1.174685, 1.744892", \
                  "0.1102208, 0.1209887, 0.1310744, 0.1443775, 0.156624, 0.167809, 0.1780795, 0.2048355, 0.2275733, 0.2652004, 0.3092794, 0.3458716, 0.4067148, 0.4807568, 0.5458361, 0.6870762, 1.187239, 1.744455", \
                  "0.1225971, 0.1339143, 0.144535, 0.1587962, 0.1717162, 0.1837714, 0.194911, 0.2238856, 0.2487661, 0.2899347, 0.3385714, 0.3792048, 0.4447314, 0.5240644, 0.592714, 0.7260407, 1.205589, 1.74825");
        }
        cell_fall (delay_15x18) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.000988205, 0.00147641, 0.002197203, 0.002917995, 0.003638787, 0.00435958, 0.006487935, 0.00861629, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
          values ("0.009279669, 0.01024445, 0.0111724, 0.01249496, 0.01377423, 0.01502343, 0.01625214, 0.01981001, 0.02330716, 0.03023065, 0.04038425, 0.05050868, 0.07072503, 0.1005424, 0.1303623, 0.189959, 0.3659537, 0.5419661", \
                  "0.01234337, 0.01383852, 0.01515313, 0.01686161, 0.0183714, 0.01970959, 0.02094752, 0.02453968, 0.0280693, 0.03504154, 0.04523757, 0.05538601, 0.07562836, 0.1054648, 0.1352808, 0.1949161, 0.3709181, 0.5468945", \
                  "0.01562317, 0.01797637, 0.0200429, 0.02274776, 0.02513786, 0.02730984, 0.02930442, 0.03446125, 0.03887592, 0.04635174, 0.05656483, 0.06673274, 0.08699374, 0.116853, 0.1466838, 0.2063323, 0.3823441, 0.5583409", \
                  "0.01719782, 0.02030087, 0.02303709, 0.02659165, 0.02975363, 0.03261299, 0.03524179, 0.04205024, 0.04787115, 0.05771074, 0.06965464, 0.07994539, 0.1001934, 0.1300476, 0.1598692, 0.2194969, 0.3955301, 0.5714995", \
                  "0.01765703, 0.02139787, 0.02468559, 0.02897805, 0.03276937, 0.03621277, 0.03936559, 0.04754809, 0.05454644, 0.06636304, 0.0806577, 0.0927332, 0.1134838, 0.1432913, 0.1731141, 0.2327157, 0.4086993, 0.584712", \
                  "0.01650903, 0.02147254, 0.02583832, 0.03151969, 0.03654721, 0.04109812, 0.0452731, 0.05610009, 0.06533803, 0.08092538, 0.09974385, 0.1155764, 0.1420824, 0.1740598, 0.2037809, 0.2633058, 0.4392069, 0.6151399", \
                  "0.01364894, 0.01963784, 0.02489513, 0.03173598, 0.03778091, 0.0432756, 0.04830478, 0.06134746, 0.07246362, 0.09121401, 0.1138293, 0.1328277, 0.1645382, 0.2026191, 0.2346657, 0.2940382, 0.4698153, 0.6457136", \
                  "0.009146831, 0.01613092, 0.0222944, 0.03027886, 0.03739135, 0.04379463, 0.04969943, 0.064968, 0.07798601, 0.09993644, 0.126366, 0.1485748, 0.1855529, 0.2298485, 0.2670377, 0.329632, 0.5051105, 0.6809226", \
                  "0.003800976, 0.01166875, 0.01860036, 0.02764869, 0.03565721, 0.0429315, 0.04959898, 0.06684452, 0.08157653, 0.1063992, 0.1362628, 0.161326, 0.2030639, 0.2529645, 0.2947645, 0.3645369, 0.5405465, 0.7162466", \
                  "-0.002146633, 0.00654888, 0.01417649, 0.02415528, 0.03301924, 0.04103934, 0.04839389, 0.06746544, 0.08374715, 0.1111957, 0.1442305, 0.1719333, 0.2180315, 0.2730628, 0.3191138, 0.3958925, 0.5760695, 0.7515901", \
                  "-0.008546784, 0.00090546, 0.009195809, 0.02002926, 0.02965188, 0.0383729, 0.04639522, 0.06712349, 0.08486942, 0.1147513, 0.1507088, 0.1808861, 0.2310244, 0.2908693, 0.3409051, 0.4241304, 0.6117377, 0.787041", \
                  "-0.02440534, -0.01347787, -0.003824298, 0.008769918, 0.01996849, 0.03011627, 0.0394609, 0.06367831, 0.08442477, 0.1193908, 0.1614972, 0.1967726, 0.2554401, 0.3253482, 0.3836713, 0.4805587, 0.6935843, 0.8690658", \
                  "-0.04145162, -0.02918429, -0.01841244, -0.00425939, 0.008314941, 0.01973586, 0.03027253, 0.05756815, 0.08095107, 0.1204244, 0.1680047, 0.2078972, 0.2742491, 0.3531639, 0.4189991, 0.5281884, 0.7675036, 0.951298", \
                  "-0.05922962, -0.04587426, -0.03404701, -0.01853433, -0.004718998, 0.0078435, 0.01944857, 0.04951852, 0.07530352, 0.1188924, 0.1714507, 0.2155712, 0.2888859, 0.3761601, 0.448825, 0.5693185, 0.8328024, 1.03295", \
                  "-0.07757506, -0.06320211, -0.05044781, -0.0336958, -0.01875639, -0.005155098, 0.0074158, 0.04000943, 0.06801141, 0.1153826, 0.1725694, 0.2205826, 0.3003988, 0.3954191, 0.4745573, 0.6054779, 0.8915411, 1.108392");
        }
        fall_transition (delay_15x18) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
          index_2 ("0.0005, 0.000988205, 0.00147641, 0.002197203, 0.002917995, 0.003638787, 0.00435958, 0.006487935, 0.00861629, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
          values ("0.00356675, 0.004468559, 0.005477296, 0.006997148, 0.008519803, 0.01004459, 0.01156602, 0.01606317, 0.02055563, 0.02954575, 0.04281923, 0.05609879, 0.08265074, 0.1218484, 0.1610399, 0.2394501, 0.4709601, 0.7023073", \
                  "0.005881383, 0.006863579, 0.00774697, 0.008775602, 0.009897769, 0.01110383, 0.01237787, 0.01638112, 0.02062701, 0.02954627, 0.04282048, 0.0560959, 0.08264941, 0.12185, 0.1610439, 0.2394552, 0.4709593, 0.7023614", \
                  "0.01003635, 0.01149562, 0.01277706, 0.01445947, 0.01599196, 0.01736873, 0.01868215, 0.02210863, 0.02522394, 0.03229654, 0.04393298, 0.0564106, 0.08264362, 0.1218497, 0.1610355, 0.2394529, 0.4709533, 0.7024088", \
                  "0.01411516, 0.01603605, 0.01771674, 0.01988897, 0.02181948, 0.02357089, 0.02518551, 0.02945682, 0.03322822, 0.03971805, 0.04936419, 0.06023995, 0.08399589, 0.1218458, 0.1610368, 0.239434, 0.4709227, 0.7024611", \
                  "0.01774521, 0.02005963, 0.0220764, 0.02465342, 0.02696341, 0.02904566, 0.0309649, 0.03593767, 0.04031579, 0.04784753, 0.05723369, 0.06673914, 0.08819287, 0.1234844, 0.1611992, 0.2394484, 0.4708935, 0.7024685", \
                  "0.02513036, 0.02824393, 0.03088901, 0.03431408, 0.03733637, 0.04003267, 0.04257323, 0.04895054, 0.0544905, 0.06400644, 0.07570524, 0.08587362, 0.104001, 0.1341734, 0.1677338, 0.240679, 0.4709469, 0.7023885", \
                  "0.03176542, 0.03552216, 0.03873915, 0.04286055, 0.04649739, 0.04971332, 0.05273011, 0.06036242, 0.06696826, 0.07809817, 0.09176061, 0.1036337, 0.1237924, 0.1505024, 0.1806331, 0.2475249, 0.4709523, 0.7024159", \
                  "0.03884723, 0.04320034, 0.04704051, 0.05185894, 0.05608017, 0.05988379, 0.0633425, 0.07234796, 0.07991058, 0.09280089, 0.1085339, 0.12193, 0.1448249, 0.1733298, 0.1998306, 0.2609409, 0.4722582, 0.7024163", \
                  "0.0455533, 0.05044993, 0.05472828, 0.06023378, 0.0650212, 0.069318, 0.07321226, 0.08333569, 0.09194927, 0.1064056, 0.1239803, 0.1388586, 0.1643158, 0.1955875, 0.2226643, 0.2784858, 0.4783348, 0.7023972", \
                  "0.0519747, 0.05734408, 0.06209707, 0.06814016, 0.07343406, 0.07810758, 0.08251428, 0.09367674, 0.103084, 0.1190518, 0.1382806, 0.1546064, 0.1824982, 0.2161882, 0.2455696, 0.2988531, 0.4880725, 0.7045423", \
                  "0.05816445, 0.06398926, 0.06910418, 0.07570443, 0.08145319, 0.08657438, 0.09128044, 0.1034841, 0.1137978, 0.1310626, 0.1519977, 0.1697478, 0.1993472, 0.2359357, 0.2672874, 0.3211138, 0.5011092, 0.7101272", \
                  "0.07183962, 0.07858963, 0.08443502, 0.09214954, 0.09885466, 0.1048487, 0.1104383, 0.1245792, 0.1365491, 0.1568677, 0.1810715, 0.2016742, 0.2361186, 0.2779876, 0.3130513, 0.373896, 0.5384189, 0.7322892", \
                  "0.08488461, 0.09241446, 0.09898835, 0.1076032, 0.1151371, 0.1219735, 0.128231, 0.1442578, 0.1578466, 0.1806829, 0.2081197, 0.2310176, 0.2694119, 0.3162258, 0.355772, 0.42292, 0.5841838, 0.7646549", \
                  "0.09745351, 0.1056931, 0.1129346, 0.122295, 0.1306705, 0.1381067, 0.1449815, 0.162704, 0.1778087, 0.2030107, 0.2333554, 0.2587215, 0.3010168, 0.3517023, 0.3952496, 0.4677654, 0.635139, 0.8038949", \
                  "0.1098835, 0.118434, 0.1262554, 0.1365524, 0.1455488, 0.153638, 0.1610809, 0.180447, 0.1966566, 0.2242125, 0.257145, 0.2849697, 0.3308904, 0.3856227, 0.4324125, 0.5110819, 0.6891364, 0.8484821");
        }
        steady_state_resistance_above_high : 2.072627;
        steady_state_resistance_high : 2.12133;
        steady_state_current_high (iv_25) {
          index_1 ("-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2, 2.1");
          values ("0.2797103, 0.2757345, 0.2716596, 0.267469, 0.2631436, 0.2586598, 0.2539875, 0.2490876, 0.2439088, 0.2383808, 0.2324049, 0.2258365, 0.218453, 0.2098908, 0.1995224, 0.1862853, 0.1688399, 0.1462746, 0.1182182, 0.08452596, 0.04513034, -3.853639e-09, -0.04873297, -0.0984862, -0.1487642");
        }
        steady_state_resistance_below_low : 0.7010085;
        steady_state_resistance_low : 0.7153187;
        steady_state_current_low (iv_25) {
          index_1 ("-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2, 2.1");
          values ("0.4255696, 0.2842648, 0.1424287, 6.627171e-09, -0.1329781, -0.2467618, -0.3414784, -0.4149895, -0.461735, -0.4872778, -0.5034941, -0.5157395, -0.5259747, -0.5350368, -0.5433432, -0.5511275, -0.5585322, -0.56565, -0.5725446, -0.5792626, -0.5858396, -0.5923057, -0.5986882, -0.6050136, -0.6113101");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00616912;
      rise_capacitance : 0.006169125;
      fall_capacitance : 0.006169116;
      max_transition : 5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_15x20) {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.1514885, 0.223607, 0.426784, 0.629961, 0.9161632, 1.202365, 1.77477, 2.581078, 3.387385, 4.193693, 4.596846, 5");
          index_2 ("0.0005, 0.000955198, 0.001410395, 0.001865593, 0.00232079, 0.004433643, 0.006546495, 0.008659347, 0.0107722, 0.01567568, 0.02057915, 0.0303861, 0.04019305, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.04326177, 0.04396861, 0.04464872, 0.04530993, 0.04594943, 0.0487365, 0.05130975, 0.05374689, 0.05609174, 0.06129765, 0.06630309, 0.0759967, 0.0854528, 0.09478786, 0.1374101, 0.1795781, 0.2635842, 0.6525519, 1.041327, 4.649871", \
                  "0.04992328, 0.05063003, 0.05130714, 0.05196842, 0.05260923, 0.05538987, 0.0579609, 0.06038726, 0.0627266, 0.06790993, 0.07288764, 0.08254919, 0.09198466, 0.1013148, 0.1439557, 0.1861924, 0.2702061, 0.6592954, 1.047951, 4.656629", \
                  "0.06852241, 0.06923032, 0.06990896, 0.0705702, 0.07121097, 0.07396741, 0.07650123, 0.07890131, 0.08120624, 0.08631419, 0.0912416, 0.1008174, 0.110209, 0.1195159, 0.1621901, 0.2045141, 0.288664, 0.6779129, 1.066696, 4.67587", \
                  "0.08665194, 0.08746203, 0.08822945, 0.08896173, 0.08966226, 0.09267528, 0.09538608, 0.09790573, 0.1002994, 0.1055516, 0.1105521, 0.1202002, 0.1296175, 0.1389215, 0.1815103, 0.2238296, 0.3080663, 0.6973885, 1.086414, 4.695592", \
                  "0.099121, 0.1000317, 0.1008875, 0.1017081, 0.1024957, 0.1057699, 0.1086704, 0.1113265, 0.1138361, 0.1192381, 0.1243244, 0.1340306, 0.1434448, 0.1527564, 0.1954556, 0.2377179, 0.3219279, 0.7115024, 1.100304, 4.709095", \
                  "0.1203566, 0.1215229, 0.1226014, 0.1236487, 0.124633, 0.1287115, 0.1322135, 0.1353426, 0.1382001, 0.1441758, 0.1496143, 0.159664, 0.1691944, 0.1784963, 0.221007, 0.2633065, 0.3476655, 0.7371446, 1.126089, 4.735706", \
                  "0.1313702, 0.1327177, 0.1339815, 0.1351762, 0.136327, 0.1410585, 0.1451218, 0.1486969, 0.1519535, 0.1586211, 0.1645055, 0.1750539, 0.1848122, 0.1942318, 0.2366753, 0.2788296, 0.3630579, 0.752632, 1.141662, 4.750634", \
                  "0.1380867, 0.1396374, 0.1410736, 0.1424639, 0.1437974, 0.1492496, 0.1539451, 0.158078, 0.1618226, 0.1694337, 0.1760394, 0.1874994, 0.1977291, 0.207368, 0.2499147, 0.2919262, 0.3759701, 0.7655816, 1.154641, 4.763838", \
                  "0.1386692, 0.1403747, 0.1419493, 0.1434925, 0.1449253, 0.1510004, 0.1562071, 0.1608151, 0.164975, 0.1734234, 0.1807124, 0.1931875, 0.204024, 0.2140273, 0.2569034, 0.2988172, 0.3826464, 0.7720799, 1.161061, 4.770276", \
                  "0.129061, 0.13094, 0.1327477, 0.1344753, 0.1361285, 0.1431138, 0.1491442, 0.154519, 0.1593789, 0.1692433, 0.1777142, 0.1920961, 0.2043334, 0.2152729, 0.2595113, 0.3013749, 0.3849257, 0.7738343, 1.163046, 4.772377", \
                  "0.1013439, 0.1033992, 0.1053935, 0.1073074, 0.1091599, 0.1170169, 0.123933, 0.1301343, 0.1357611, 0.1472326, 0.1571233, 0.1737945, 0.1878798, 0.2003361, 0.2477147, 0.289973, 0.373299, 0.7618373, 1.150597, 4.759267", \
                  "0.06387325, 0.06605601, 0.06816098, 0.07020096, 0.07218702, 0.08069278, 0.08825508, 0.09508737, 0.1013318, 0.1141121, 0.1251535, 0.1438214, 0.1595548, 0.1733842, 0.2247011, 0.2679357, 0.3513265, 0.7395396, 1.128171, 4.736938", \
                  "0.02013454, 0.02240506, 0.02459294, 0.02672951, 0.0288168, 0.03780864, 0.04588872, 0.05323679, 0.05997791, 0.07386505, 0.08591435, 0.106331, 0.1235402, 0.1386517, 0.1940335, 0.238873, 0.3226276, 0.7108554, 1.099443, 4.708518", \
                  "-0.003483508, -0.001188833, 0.00104607, 0.003227411, 0.005346623, 0.01455532, 0.02284513, 0.03041526, 0.03738247, 0.05178196, 0.06426342, 0.08548949, 0.1033892, 0.1190758, 0.1764814, 0.2222715, 0.3063917, 0.6946378, 1.083229, 4.692427", \
                  "-0.02802464, -0.02570878, -0.02345414, -0.02124255, -0.01908284, -0.009692725, -0.001200367, 0.006574318, 0.01375166, 0.02859275, 0.04151746, 0.06352014, 0.0820621, 0.09832227, 0.1576913, 0.2045469, 0.2891108, 0.6775071, 1.066249, 4.674889");
        }
        rise_transition (delay_15x20) {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.1514885, 0.223607, 0.426784, 0.629961, 0.9161632, 1.202365, 1.77477, 2.581078, 3.387385, 4.193693, 4.596846, 5");
          index_2 ("0.0005, 0.000955198, 0.001410395, 0.001865593, 0.00232079, 0.004433643, 0.006546495, 0.008659347, 0.0107722, 0.01567568, 0.02057915, 0.0303861, 0.04019305, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.01020053, 0.01078103, 0.01136289, 0.01193934, 0.01250901, 0.01513024, 0.01772528, 0.02032008, 0.02292309, 0.02902086, 0.03519164, 0.04773456, 0.0604092, 0.07316829, 0.1327322, 0.1923911, 0.3118451, 0.8660788, 1.419928, 6.565116", \
                  "0.01019621, 0.01078395, 0.01136337, 0.01193977, 0.01251068, 0.01513366, 0.01772601, 0.02032236, 0.02292959, 0.02902973, 0.0352028, 0.04774182, 0.06042104, 0.07314684, 0.1327516, 0.1924227, 0.3118009, 0.8660005, 1.420428, 6.564956", \
                  "0.01081421, 0.01137221, 0.01193639, 0.01249387, 0.01304173, 0.01557805, 0.01810727, 0.0206535, 0.02321674, 0.02924606, 0.03537005, 0.04783629, 0.06046904, 0.07321603, 0.1327543, 0.1924534, 0.3118067, 0.8660033, 1.42044, 6.565264", \
                  "0.01311894, 0.01364898, 0.01419225, 0.01472684, 0.01524472, 0.0176625, 0.02007573, 0.02249754, 0.02494471, 0.03073254, 0.0366697, 0.0487817, 0.06115498, 0.07373049, 0.1328777, 0.1923956, 0.31179, 0.8661691, 1.420298, 6.564547", \
                  "0.01534177, 0.01587146, 0.01640204, 0.01694066, 0.01743473, 0.01976095, 0.02205012, 0.02435343, 0.02668185, 0.0322143, 0.03791564, 0.04974915, 0.06197781, 0.07440823, 0.1332104, 0.19267, 0.3118379, 0.8661121, 1.420363, 6.563514", \
                  "0.02054321, 0.02118535, 0.02180041, 0.0223682, 0.02293844, 0.02535081, 0.02755221, 0.02969229, 0.03179527, 0.03677187, 0.04192605, 0.05280349, 0.06433164, 0.07625429, 0.1341158, 0.1933482, 0.3124679, 0.8658892, 1.42026, 6.563457", \
                  "0.02476073, 0.02550293, 0.02619306, 0.0268525, 0.02746122, 0.03013875, 0.03249904, 0.03467601, 0.03675528, 0.04148531, 0.04628353, 0.0563689, 0.06716062, 0.0785116, 0.1350591, 0.1938379, 0.3128105, 0.8664734, 1.420479, 6.565816", \
                  "0.02976563, 0.03058663, 0.03139279, 0.03214199, 0.03286687, 0.03588388, 0.03848856, 0.04087365, 0.043064, 0.04783581, 0.05241253, 0.06174826, 0.07175506, 0.08234424, 0.1367158, 0.1946536, 0.3132119, 0.866863, 1.420231, 6.564748", \
                  "0.03404695, 0.0349559, 0.03585338, 0.03668611, 0.03749408, 0.04085691, 0.04372741, 0.04631169, 0.04868468, 0.0536765, 0.05828095, 0.06727163, 0.07667246, 0.08665333, 0.1388442, 0.1957821, 0.3135723, 0.8670788, 1.420805, 6.565226", \
                  "0.04147447, 0.04251766, 0.0435188, 0.04447541, 0.04541198, 0.04933517, 0.05272258, 0.05571641, 0.05842493, 0.06398883, 0.0689483, 0.07799135, 0.08678084, 0.09589488, 0.1441659, 0.1987768, 0.3147802, 0.8673267, 1.421548, 6.565895", \
                  "0.05054241, 0.05164117, 0.05272169, 0.05380474, 0.05484439, 0.05936415, 0.06331991, 0.06681048, 0.06997244, 0.0763866, 0.0819636, 0.09174599, 0.1006249, 0.1092748, 0.1534427, 0.2047234, 0.3174045, 0.8681512, 1.421723, 6.565547", \
                  "0.05867167, 0.05983094, 0.06095185, 0.06206016, 0.06318902, 0.06807766, 0.07247507, 0.07642089, 0.07998934, 0.08718615, 0.09340757, 0.1040666, 0.113526, 0.1222655, 0.1639008, 0.2121836, 0.321208, 0.8691601, 1.42242, 6.565284", \
                  "0.0663105, 0.06746255, 0.06859136, 0.06974426, 0.07088226, 0.07600671, 0.0807622, 0.08505999, 0.08898433, 0.09691785, 0.1037293, 0.1152883, 0.1252898, 0.1344791, 0.1749524, 0.2208475, 0.3260957, 0.8706176, 1.423335, 6.566361", \
                  "0.0700001, 0.07111647, 0.07226682, 0.07342124, 0.07455923, 0.0797787, 0.08464352, 0.089113, 0.09318612, 0.1014478, 0.1085558, 0.1205822, 0.130901, 0.1403691, 0.1806609, 0.2253343, 0.3288917, 0.871271, 1.423711, 6.564862", \
                  "0.07363874, 0.0747359, 0.07585829, 0.0769957, 0.07814854, 0.0834308, 0.08842074, 0.09300882, 0.09723788, 0.1058398, 0.113225, 0.1256471, 0.1363203, 0.1459819, 0.1863465, 0.2301431, 0.3317643, 0.8723628, 1.424684, 6.566812");
        }
        cell_fall (delay_15x20) {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.1514885, 0.223607, 0.426784, 0.629961, 0.9161632, 1.202365, 1.77477, 2.581078, 3.387385, 4.193693, 4.596846, 5");
          index_2 ("0.0005, 0.000955198, 0.001410395, 0.001865593, 0.00232079, 0.004433643, 0.006546495, 0.008659347, 0.0107722, 0.01567568, 0.02057915, 0.0303861, 0.04019305, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.0686629, 0.06937821, 0.0700577, 0.07070766, 0.07132818, 0.07393814, 0.07621773, 0.0782708, 0.08015241, 0.08406705, 0.08755227, 0.09372113, 0.09923397, 0.104348, 0.1254915, 0.1448756, 0.1821442, 0.3520955, 0.5217815, 2.096429", \
                  "0.07619888, 0.07691185, 0.07758357, 0.07823433, 0.07885459, 0.08145399, 0.08372607, 0.08576394, 0.08764926, 0.09155683, 0.0950275, 0.1011985, 0.106706, 0.1118244, 0.1329706, 0.1523605, 0.1896303, 0.3595809, 0.52924, 2.103876", \
                  "0.0993333, 0.1000409, 0.1007114, 0.1013554, 0.1019797, 0.1045653, 0.1068229, 0.1088601, 0.1107273, 0.1146098, 0.1180746, 0.1242244, 0.1297305, 0.1348425, 0.1559992, 0.1754087, 0.2126973, 0.382717, 0.5523605, 2.127019", \
                  "0.1326765, 0.1333996, 0.1340776, 0.1347208, 0.1353339, 0.137928, 0.1401902, 0.1422172, 0.1440744, 0.1479537, 0.1514134, 0.1575713, 0.1630808, 0.168216, 0.1894272, 0.2088657, 0.246193, 0.4162131, 0.5859494, 2.160781", \
                  "0.1622363, 0.1630382, 0.1637939, 0.1645289, 0.1652236, 0.168104, 0.1705992, 0.1728254, 0.1748602, 0.1790025, 0.1826551, 0.1890612, 0.1947308, 0.1999581, 0.2213621, 0.240862, 0.2782047, 0.4482533, 0.6179248, 2.192561", \
                  "0.2287262, 0.2297312, 0.2306589, 0.2315682, 0.2324218, 0.2359915, 0.2390674, 0.2418101, 0.2442811, 0.2493353, 0.2537157, 0.2611803, 0.2675826, 0.2733473, 0.2962628, 0.3164602, 0.3544041, 0.5244161, 0.6940546, 2.268761", \
                  "0.2825612, 0.2836979, 0.2847492, 0.2857735, 0.2867369, 0.2908106, 0.2943312, 0.2974652, 0.3003062, 0.3060943, 0.3110875, 0.3195523, 0.326735, 0.333119, 0.3575095, 0.3783334, 0.4167524, 0.5873485, 0.7568019, 2.331147", \
                  "0.3473919, 0.3486407, 0.3498488, 0.3509794, 0.3520926, 0.3566707, 0.3606664, 0.3642287, 0.3674696, 0.3740789, 0.3797847, 0.3894347, 0.3975797, 0.4047517, 0.4313798, 0.453233, 0.4924517, 0.6632649, 0.8330209, 2.407158", \
                  "0.4046238, 0.4059906, 0.4072733, 0.4085034, 0.4097009, 0.4147023, 0.4190663, 0.4229743, 0.4265264, 0.4337943, 0.440063, 0.4506918, 0.4596676, 0.4675217, 0.4963575, 0.5193002, 0.5594333, 0.7303998, 0.900171, 2.474307", \
                  "0.5061559, 0.5076543, 0.5090982, 0.510469, 0.5117997, 0.5174215, 0.5223352, 0.5267579, 0.530794, 0.5390724, 0.5462347, 0.5584178, 0.5686935, 0.5776943, 0.6104052, 0.6356731, 0.6779002, 0.8497435, 1.019151, 2.593052", \
                  "0.6329262, 0.6345703, 0.6361338, 0.637658, 0.639121, 0.6453396, 0.6508333, 0.6557888, 0.6603264, 0.6696599, 0.6777848, 0.6916137, 0.7033147, 0.7135639, 0.7506942, 0.7789947, 0.8245994, 0.9984937, 1.167515, 2.741509", \
                  "0.7490673, 0.7507936, 0.7524709, 0.7540884, 0.7556549, 0.7623313, 0.768267, 0.7736327, 0.778559, 0.7887308, 0.797611, 0.8127613, 0.8256233, 0.8368927, 0.877693, 0.9086346, 0.9576993, 1.134552, 1.303356, 2.876811", \
                  "0.8586015, 0.8604162, 0.8621684, 0.8638593, 0.8655036, 0.8725531, 0.8788503, 0.8845592, 0.8898141, 0.9006881, 0.9101989, 0.9264949, 0.9403256, 0.9524801, 0.9965032, 1.029798, 1.082185, 1.262773, 1.431575, 3.004506", \
                  "0.9115796, 0.913415, 0.915207, 0.9169277, 0.9186108, 0.9258249, 0.9322804, 0.9381416, 0.9435455, 0.9547388, 0.9645316, 0.9813455, 0.9956242, 1.008192, 1.053689, 1.088083, 1.142057, 1.324756, 1.49364, 3.066041", \
                  "0.9635797, 0.9654526, 0.9672727, 0.9690272, 0.9707405, 0.9781032, 0.9847192, 0.990719, 0.9962646, 1.007756, 1.017817, 1.035109, 1.049821, 1.062765, 1.109701, 1.14514, 1.200658, 1.385599, 1.554607, 3.12693");
        }
        fall_transition (delay_15x20) {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.1514885, 0.223607, 0.426784, 0.629961, 0.9161632, 1.202365, 1.77477, 2.581078, 3.387385, 4.193693, 4.596846, 5");
          index_2 ("0.0005, 0.000955198, 0.001410395, 0.001865593, 0.00232079, 0.004433643, 0.006546495, 0.008659347, 0.0107722, 0.01567568, 0.02057915, 0.0303861, 0.04019305, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.01211128, 0.0125227, 0.01291545, 0.01329338, 0.01365589, 0.01518241, 0.01654946, 0.01782254, 0.01903174, 0.02171711, 0.02429248, 0.02927716, 0.03414462, 0.03895452, 0.06117462, 0.08373986, 0.1300236, 0.3515264, 0.5746221, 2.646141", \
                  "0.012112, 0.01252349, 0.01291761, 0.01329409, 0.01365158, 0.01518318, 0.01655019, 0.0178222, 0.01903666, 0.02171794, 0.02429347, 0.02927639, 0.03415132, 0.03896145, 0.06117721, 0.08373425, 0.1300232, 0.3514961, 0.5745652, 2.646142", \
                  "0.01211442, 0.01252319, 0.01291946, 0.013297, 0.01365896, 0.01519482, 0.01657002, 0.01785048, 0.01906993, 0.02176858, 0.02435334, 0.02934289, 0.03420613, 0.03900539, 0.06119929, 0.08375065, 0.1300275, 0.351518, 0.5746045, 2.646067", \
                  "0.01267365, 0.01306287, 0.01343731, 0.01379907, 0.01414972, 0.01564063, 0.01698847, 0.01824687, 0.01945517, 0.02212055, 0.02467204, 0.02961387, 0.03443997, 0.03921607, 0.06131421, 0.08381276, 0.1300577, 0.3514996, 0.574619, 2.645272", \
                  "0.01513119, 0.01555218, 0.01594975, 0.01633323, 0.01669509, 0.01822301, 0.01955393, 0.02077162, 0.02191987, 0.02443146, 0.0268144, 0.03143298, 0.03599896, 0.04056886, 0.06206282, 0.08427391, 0.1302609, 0.3515312, 0.5746102, 2.645988", \
                  "0.02090644, 0.02139821, 0.02186984, 0.02232245, 0.02276801, 0.02457983, 0.02613875, 0.02752942, 0.02879381, 0.0314371, 0.03381841, 0.03821172, 0.04247851, 0.04673488, 0.06699825, 0.08829346, 0.1327978, 0.3518033, 0.5746343, 2.645738", \
                  "0.02571286, 0.02624943, 0.0267791, 0.02728133, 0.02776402, 0.02979966, 0.03156831, 0.03312851, 0.03455084, 0.03746705, 0.04001872, 0.04456546, 0.04871773, 0.05277522, 0.07191847, 0.09221519, 0.1356028, 0.3528243, 0.5750358, 2.64617", \
                  "0.03148767, 0.03207701, 0.03263938, 0.03319549, 0.03371628, 0.03599015, 0.03796956, 0.03973019, 0.04134359, 0.04461638, 0.04743667, 0.05237139, 0.05669058, 0.06075521, 0.07898945, 0.098069, 0.1395347, 0.3542864, 0.5759733, 2.646035", \
                  "0.03648414, 0.03708919, 0.03769609, 0.03827914, 0.03883762, 0.04125577, 0.0434077, 0.04533866, 0.04708799, 0.05065227, 0.0537573, 0.05907944, 0.06365843, 0.06791035, 0.08577353, 0.1040148, 0.1437321, 0.3554283, 0.5768129, 2.646117", \
                  "0.04501496, 0.04564843, 0.04628687, 0.04689781, 0.04748542, 0.05012772, 0.05251963, 0.05468201, 0.05666236, 0.06074004, 0.06427189, 0.07027482, 0.0754016, 0.07996005, 0.09848476, 0.1155942, 0.1526292, 0.3577646, 0.5780183, 2.646525", \
                  "0.0551089, 0.05574675, 0.05637225, 0.05701792, 0.05763338, 0.06046995, 0.0630574, 0.06545357, 0.06765694, 0.07222478, 0.07623665, 0.08303218, 0.08880345, 0.09392811, 0.1134492, 0.1305319, 0.1652494, 0.3618171, 0.579618, 2.647466", \
                  "0.0639049, 0.06454883, 0.06516771, 0.06583368, 0.06646157, 0.06940314, 0.07214286, 0.07469287, 0.07707177, 0.08203678, 0.0863748, 0.09381188, 0.1001397, 0.1057282, 0.1268144, 0.1443989, 0.1778626, 0.3666668, 0.5816665, 2.648212", \
                  "0.0719554, 0.07256299, 0.07318468, 0.07385684, 0.07449698, 0.07750339, 0.08034716, 0.08301475, 0.08553954, 0.09080375, 0.09547119, 0.1034688, 0.1102548, 0.1162379, 0.1386609, 0.1566611, 0.1901286, 0.3723215, 0.5843055, 2.648895", \
                  "0.07575496, 0.07636707, 0.07699845, 0.07765224, 0.07830624, 0.08133846, 0.08422308, 0.0869435, 0.08952722, 0.09494214, 0.0997287, 0.10798, 0.1149906, 0.121153, 0.1442192, 0.1626348, 0.1959263, 0.3754071, 0.58587, 2.649249", \
                  "0.07946576, 0.08007143, 0.0806875, 0.08134123, 0.08200668, 0.08504394, 0.08797378, 0.09076443, 0.09337454, 0.09891375, 0.1038198, 0.1123061, 0.1195105, 0.1258799, 0.1494611, 0.1686924, 0.2020675, 0.3786607, 0.587565, 2.649406");
        }
        steady_state_resistance_above_high : 0.5181567;
        steady_state_resistance_high : 0.5303326;
        steady_state_current_high (iv_25) {
          index_1 ("-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2, 2.1");
          values ("1.118841, 1.102938, 1.086638, 1.069876, 1.052575, 1.034639, 1.01595, 0.9963505, 0.9756351, 0.9535231, 0.9296196, 0.903346, 0.8738119, 0.8395632, 0.7980896, 0.7451411, 0.6753597, 0.5850983, 0.4728729, 0.3381038, 0.1805214, -1.541455e-08, -0.1949319, -0.3939448, -0.5950569");
        }
        steady_state_resistance_below_low : 0.1752521;
        steady_state_resistance_low : 0.1788297;
        steady_state_current_low (iv_25) {
          index_1 ("-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2, 2.1");
          values ("1.702278, 1.137059, 0.5697146, 2.650868e-08, -0.5319122, -0.9870474, -1.365914, -1.659958, -1.84694, -1.949111, -2.013976, -2.062958, -2.103899, -2.140147, -2.173373, -2.20451, -2.234129, -2.2626, -2.290178, -2.31705, -2.343358, -2.369223, -2.394753, -2.420054, -2.445241");
        }
      }
    }
  }
}
