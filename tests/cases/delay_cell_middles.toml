# Written by tests/cases/cell_middles.py: the sg13g2_inv_1 A->Y grids of the CI libraries that checked
# interval middles only, with every grid point and check point simulated by the delay deck. Each point
# is [index_1 ns, index_2 pF, cell_rise, cell_fall, rise_transition, fall_transition], times in ns.

[tt]
index_1 = [0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
index_2 = [0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
points = [
  [0.0186, 0.001, 0.0193417, 0.0179711, 0.0115412, 0.0086376],
  [0.0186, 0.0066, 0.0357009, 0.031109, 0.0332436, 0.0246856],
  [0.0186, 0.0122, 0.0514362, 0.0436184, 0.0555095, 0.0412177],
  [0.0186, 0.0234, 0.0825179, 0.0683431, 0.1002801, 0.0743926],
  [0.0186, 0.039, 0.1256006, 0.1026163, 0.1625887, 0.1206694],
  [0.0186, 0.0648, 0.1966949, 0.1592, 0.265689, 0.1972385],
  [0.0186, 0.108, 0.3156447, 0.2538722, 0.4383274, 0.3254516],
  [0.0186, 0.18, 0.5138291, 0.4116221, 0.7260516, 0.5391469],
  [0.0186, 0.3, 0.8440986, 0.6745111, 1.2055943, 0.8953036],
  [0.0576, 0.001, 0.0317792, 0.0305752, 0.0209503, 0.0171423],
  [0.0576, 0.0066, 0.0521966, 0.0484565, 0.0363012, 0.0282958],
  [0.0576, 0.0122, 0.0679438, 0.0610392, 0.0561242, 0.0423032],
  [0.0576, 0.0234, 0.0991483, 0.0859008, 0.1002698, 0.0743983],
  [0.0576, 0.039, 0.1423553, 0.1202813, 0.1625789, 0.1206723],
  [0.0576, 0.0648, 0.2135689, 0.1769549, 0.2656808, 0.1972356],
  [0.0576, 0.108, 0.3326073, 0.2716904, 0.4383276, 0.3254501],
  [0.0576, 0.18, 0.530853, 0.4294804, 0.7260507, 0.5391465],
  [0.0576, 0.3, 0.861162, 0.692396, 1.2055893, 0.8952981],
  [0.0966, 0.001, 0.0392556, 0.0386562, 0.0283105, 0.0241755],
  [0.0966, 0.0066, 0.0671197, 0.0631651, 0.045142, 0.0372806],
  [0.0966, 0.0122, 0.0847634, 0.0786099, 0.0615525, 0.0482126],
  [0.0966, 0.0234, 0.1159368, 0.1035566, 0.101138, 0.0761135],
  [0.0966, 0.039, 0.1591577, 0.137957, 0.1625916, 0.1206754],
  [0.0966, 0.0648, 0.2304233, 0.1946697, 0.2656863, 0.1972332],
  [0.0966, 0.108, 0.3495152, 0.2894456, 0.4383271, 0.3254488],
  [0.0966, 0.18, 0.5478057, 0.4472619, 0.7260475, 0.5391459],
  [0.0966, 0.3, 0.878147, 0.7101982, 1.2055892, 0.8952971],
  [0.174, 0.001, 0.0492433, 0.0500433, 0.0404294, 0.0356874],
  [0.174, 0.0066, 0.0884216, 0.0849608, 0.0642219, 0.0545876],
  [0.174, 0.0122, 0.1134966, 0.1070676, 0.0797833, 0.0666416],
  [0.174, 0.0234, 0.1495445, 0.1385818, 0.1118643, 0.0881254],
  [0.174, 0.039, 0.1927307, 0.1732451, 0.1659052, 0.1257942],
  [0.174, 0.0648, 0.2639993, 0.2299354, 0.2656939, 0.1974536],
  [0.174, 0.108, 0.383127, 0.3247269, 0.4383245, 0.3254431],
  [0.174, 0.18, 0.5814679, 0.4825684, 0.726051, 0.5391434],
  [0.174, 0.3, 0.91185, 0.7455261, 1.2055886, 0.8952981],
  [0.3294, 0.001, 0.0618324, 0.0654796, 0.059472, 0.0543194],
  [0.3294, 0.0066, 0.1171914, 0.1157879, 0.0944396, 0.0828823],
  [0.3294, 0.0122, 0.1536616, 0.1483326, 0.1165956, 0.1004001],
  [0.3294, 0.0234, 0.2062468, 0.1947797, 0.1491154, 0.1254938],
  [0.3294, 0.039, 0.2597868, 0.2417014, 0.1917099, 0.1541658],
  [0.3294, 0.0648, 0.331763, 0.301124, 0.2767432, 0.2123896],
  [0.3294, 0.108, 0.4508564, 0.3957877, 0.4387806, 0.3277257],
  [0.3294, 0.18, 0.649193, 0.5535764, 0.7260538, 0.5391442],
  [0.3294, 0.3, 0.979596, 0.816513, 1.2055893, 0.8952968],
  [0.6408, 0.001, 0.0765267, 0.0857427, 0.0898937, 0.0845828],
  [0.6408, 0.0066, 0.1536519, 0.1573768, 0.140722, 0.1277432],
  [0.6408, 0.0122, 0.2061738, 0.2051191, 0.173847, 0.1545758],
  [0.6408, 0.0234, 0.2836022, 0.2744828, 0.2211309, 0.1919958],
  [0.6408, 0.039, 0.3629401, 0.3448042, 0.2697011, 0.229695],
  [0.6408, 0.0648, 0.461293, 0.431294, 0.3374759, 0.2779011],
  [0.6408, 0.108, 0.587036, 0.538936, 0.471553, 0.3674697],
  [0.6408, 0.18, 0.785301, 0.696369, 0.731391, 0.55033],
  [0.6408, 0.3, 1.115599, 0.959069, 1.205589, 0.895298],
  [1.263, 0.001, 0.091677, 0.111732, 0.139654, 0.134519],
  [1.263, 0.0066, 0.197462, 0.211958, 0.211949, 0.198362],
  [1.263, 0.0122, 0.271319, 0.280553, 0.260652, 0.23929],
  [1.263, 0.0234, 0.382889, 0.382483, 0.331743, 0.297171],
  [1.263, 0.039, 0.499988, 0.487869, 0.403795, 0.354503],
  [1.263, 0.0648, 0.646716, 0.618484, 0.493101, 0.42429],
  [1.263, 0.108, 0.830171, 0.780346, 0.609108, 0.512427],
  [1.263, 0.18, 1.05767, 0.979552, 0.817854, 0.649208],
  [1.263, 0.3, 1.38806, 1.244981, 1.231371, 0.935924],
  [2.5074, 0.001, 0.103229, 0.144624, 0.225225, 0.220509],
  [2.5074, 0.0066, 0.246401, 0.28237, 0.325269, 0.312118],
  [2.5074, 0.0122, 0.348319, 0.378886, 0.394955, 0.37308],
  [2.5074, 0.0234, 0.504948, 0.525062, 0.499166, 0.461238],
  [2.5074, 0.039, 0.67301, 0.679468, 0.607551, 0.550112],
  [2.5074, 0.0648, 0.888601, 0.8747, 0.741983, 0.657861],
  [2.5074, 0.108, 1.162633, 1.119736, 0.908914, 0.789185],
  [2.5074, 0.18, 1.503334, 1.42135, 1.119131, 0.951393],
  [2.5074, 0.3, 1.924566, 1.791241, 1.443923, 1.170597],
  [0.0381, 0.001, 0.0267321, 0.0252589, 0.0159132, 0.0130318],
  [0.0381, 0.0066, 0.0438324, 0.0396996, 0.0337108, 0.0254324],
  [0.0381, 0.0122, 0.0596159, 0.0523068, 0.0555715, 0.0411773],
  [0.0381, 0.0234, 0.0908245, 0.077131, 0.1002674, 0.0744048],
  [0.0381, 0.039, 0.1339774, 0.111469, 0.1626077, 0.1206835],
  [0.0381, 0.0648, 0.2051476, 0.1680974, 0.2656951, 0.1972431],
  [0.0381, 0.108, 0.3241451, 0.2628067, 0.4383207, 0.3254518],
  [0.0381, 0.18, 0.5223668, 0.4205781, 0.7260527, 0.5391435],
  [0.0381, 0.3, 0.8526559, 0.68348, 1.2055937, 0.895302],
  [0.0771, 0.001, 0.0358422, 0.0349152, 0.0247255, 0.0206486],
  [0.0771, 0.0066, 0.0602134, 0.0562668, 0.0404225, 0.0323568],
  [0.0771, 0.0122, 0.0763173, 0.0698646, 0.0583479, 0.0446996],
  [0.0771, 0.0234, 0.107517, 0.0947193, 0.1002861, 0.0747606],
  [0.0771, 0.039, 0.1507431, 0.1291175, 0.1626056, 0.1206824],
  [0.0771, 0.0648, 0.2219863, 0.1858091, 0.2656957, 0.1972448],
  [0.0771, 0.108, 0.3410583, 0.2805659, 0.4383168, 0.3254526],
  [0.0771, 0.18, 0.5393316, 0.4383724, 0.7260531, 0.5391445],
  [0.0771, 0.3, 0.869657, 0.7012981, 1.205592, 0.8952982],
  [0.1353, 0.001, 0.0448218, 0.0449234, 0.0347483, 0.0301989],
  [0.1353, 0.0066, 0.0787042, 0.0749531, 0.0553083, 0.0463036],
  [0.1353, 0.0122, 0.100307, 0.0938745, 0.0698594, 0.0569207],
  [0.1353, 0.0234, 0.1327167, 0.1211982, 0.1053588, 0.0810886],
  [0.1353, 0.039, 0.1759138, 0.1555682, 0.163087, 0.1220472],
  [0.1353, 0.0648, 0.247191, 0.2122847, 0.2656903, 0.1972283],
  [0.1353, 0.108, 0.3663101, 0.3070773, 0.438326, 0.3254462],
  [0.1353, 0.18, 0.5646318, 0.4649108, 0.7260498, 0.5391448],
  [0.1353, 0.3, 0.894997, 0.7278601, 1.2055881, 0.8952982],
  [0.2517, 0.001, 0.0563105, 0.0585612, 0.0505257, 0.0454259],
  [0.2517, 0.0066, 0.1043306, 0.1018176, 0.0803305, 0.0695096],
  [0.2517, 0.0122, 0.1355265, 0.1294749, 0.0992896, 0.084356],
  [0.2517, 0.0234, 0.1803662, 0.1689061, 0.1289174, 0.1061339],
  [0.2517, 0.039, 0.2265996, 0.2088481, 0.1765979, 0.1379258],
  [0.2517, 0.0648, 0.2978402, 0.2654727, 0.2685754, 0.2025223],
  [0.2517, 0.108, 0.4169552, 0.3602202, 0.4383194, 0.3254488],
  [0.2517, 0.18, 0.6153097, 0.5180514, 0.7260528, 0.5391409],
  [0.2517, 0.3, 0.945719, 0.781008, 1.2055888, 0.8952978],
  [0.4851, 0.001, 0.0702394, 0.0766975, 0.0754843, 0.070238],
  [0.4851, 0.0066, 0.1375805, 0.1386919, 0.1191618, 0.1066643],
  [0.4851, 0.0122, 0.182866, 0.1794897, 0.1471341, 0.129069],
  [0.4851, 0.0234, 0.2488801, 0.2382606, 0.1872693, 0.160543],
  [0.4851, 0.039, 0.3161731, 0.2976068, 0.2294597, 0.1928649],
  [0.4851, 0.0648, 0.3996893, 0.3707223, 0.3029997, 0.2412763],
  [0.4851, 0.108, 0.518915, 0.4672618, 0.4500046, 0.3428996],
  [0.4851, 0.18, 0.717191, 0.624894, 0.7260504, 0.5403671],
  [0.4851, 0.3, 1.047553, 0.88774, 1.205586, 0.8952939],
  [0.9519, 0.001, 0.0855129, 0.1001782, 0.1158288, 0.1106031],
  [0.9519, 0.0066, 0.178456, 0.187542, 0.1785026, 0.1650643],
  [0.9519, 0.0122, 0.242735, 0.246719, 0.220164, 0.199497],
  [0.9519, 0.0234, 0.338947, 0.333861, 0.280243, 0.247787],
  [0.9519, 0.039, 0.438821, 0.423114, 0.341031, 0.295662],
  [0.9519, 0.0648, 0.56312, 0.533156, 0.417583, 0.354814],
  [0.9519, 0.108, 0.718358, 0.669506, 0.53311, 0.433867],
  [0.9519, 0.18, 0.92154, 0.839555, 0.764894, 0.590821],
  [0.9519, 0.3, 1.251751, 1.101868, 1.208787, 0.905253],
  [1.8852, 0.001, 0.099284, 0.130061, 0.183667, 0.178829],
  [1.8852, 0.0066, 0.225787, 0.251036, 0.271505, 0.258056],
  [1.8852, 0.0122, 0.315119, 0.334986, 0.331741, 0.309892],
  [1.8852, 0.0234, 0.451543, 0.46121, 0.421016, 0.384152],
  [1.8852, 0.039, 0.596729, 0.593418, 0.512798, 0.458359],
  [1.8852, 0.0648, 0.781161, 0.759127, 0.625885, 0.548016],
  [1.8852, 0.108, 1.01348, 0.965601, 0.767625, 0.658361],
  [1.8852, 0.18, 1.301317, 1.219185, 0.957293, 0.797595],
  [1.8852, 0.3, 1.660662, 1.531128, 1.319664, 1.036505],
  [0.0186, 0.0038, 0.0276279, 0.0247159, 0.022158, 0.0163851],
  [0.0576, 0.0038, 0.0436773, 0.0409595, 0.027967, 0.022498],
  [0.0966, 0.0038, 0.0554131, 0.0529217, 0.0381146, 0.0316667],
  [0.174, 0.0038, 0.0718662, 0.07028, 0.0542729, 0.0467345],
  [0.3294, 0.0038, 0.0934565, 0.094398, 0.0797264, 0.0710787],
  [0.6408, 0.0038, 0.1201896, 0.1265538, 0.1190235, 0.1096865],
  [1.263, 0.0038, 0.15118, 0.16842, 0.180697, 0.171312],
  [2.5074, 0.0038, 0.183274, 0.221962, 0.281333, 0.272605],
  [0.0186, 0.0094, 0.0435824, 0.0373801, 0.0443634, 0.0329572],
  [0.0576, 0.0094, 0.0600699, 0.0547699, 0.045792, 0.0350311],
  [0.0966, 0.0094, 0.0766268, 0.0714851, 0.0528914, 0.0424069],
  [0.174, 0.0094, 0.101914, 0.09688, 0.0725767, 0.0609718],
  [0.3294, 0.0094, 0.1367631, 0.1333059, 0.1063373, 0.0923422],
  [0.6408, 0.0094, 0.1816759, 0.1829483, 0.158566, 0.1422653],
  [1.263, 0.0094, 0.236697, 0.248522, 0.23798, 0.220397],
  [2.5074, 0.0094, 0.300366, 0.333626, 0.36236, 0.344797],
  [0.0186, 0.0178, 0.0670097, 0.0560157, 0.0779091, 0.0577631],
  [0.0576, 0.0178, 0.0835774, 0.0735114, 0.0779242, 0.0578578],
  [0.0966, 0.0178, 0.1003755, 0.0911711, 0.0806257, 0.0614269],
  [0.174, 0.0178, 0.1330711, 0.1241906, 0.0947764, 0.0766717],
  [0.3294, 0.0178, 0.1822291, 0.1736194, 0.1340432, 0.113933],
  [0.6408, 0.0178, 0.2480867, 0.2427814, 0.1995654, 0.1750335],
  [1.263, 0.0178, 0.33131, 0.335585, 0.299228, 0.270923],
  [2.5074, 0.0178, 0.43213, 0.457408, 0.451126, 0.420985],
  [0.0186, 0.0312, 0.1040762, 0.0854982, 0.1314381, 0.0975263],
  [0.0576, 0.0312, 0.120768, 0.1031182, 0.1314204, 0.0975294],
  [0.0966, 0.0312, 0.13756, 0.1207814, 0.1314177, 0.0978649],
  [0.174, 0.0312, 0.1711585, 0.1560892, 0.1379664, 0.1061345],
  [0.3294, 0.0312, 0.2348984, 0.2199293, 0.1692732, 0.1396014],
  [0.6408, 0.0312, 0.3260684, 0.3122006, 0.2469764, 0.2121608],
  [1.263, 0.0312, 0.445324, 0.438835, 0.370389, 0.328055],
  [2.5074, 0.0312, 0.594071, 0.607227, 0.557068, 0.509004],
  [0.0186, 0.0519, 0.1611586, 0.1309186, 0.2141376, 0.1589451],
  [0.0576, 0.0519, 0.1779837, 0.1486376, 0.214129, 0.1589403],
  [0.0966, 0.0519, 0.1948138, 0.1663344, 0.2141402, 0.1589418],
  [0.174, 0.0519, 0.2283828, 0.2015994, 0.2147024, 0.1606314],
  [0.3294, 0.0519, 0.2961599, 0.2728372, 0.2325727, 0.1817318],
  [0.6408, 0.0519, 0.415648, 0.391234, 0.3031241, 0.2551643],
  [1.263, 0.0519, 0.578551, 0.557962, 0.451533, 0.391965],
  [2.5074, 0.0519, 0.787857, 0.783807, 0.679722, 0.608223],
  [0.0186, 0.0864, 0.2561772, 0.2065422, 0.3520019, 0.2613463],
  [0.0576, 0.0864, 0.2731047, 0.2243335, 0.3520061, 0.2613473],
  [0.0966, 0.0864, 0.2899899, 0.2420725, 0.3520093, 0.2613481],
  [0.174, 0.0864, 0.3235831, 0.2773419, 0.3520115, 0.2613485],
  [0.3294, 0.0864, 0.3913252, 0.3484518, 0.3556628, 0.2681606],
  [0.6408, 0.0864, 0.527326, 0.489042, 0.4014822, 0.319849],
  [1.263, 0.0864, 0.745177, 0.705518, 0.554109, 0.471243],
  [2.5074, 0.0864, 1.035342, 1.006255, 0.83156, 0.728625],
  [0.0186, 0.144, 0.4147416, 0.3327491, 0.5821837, 0.4322958],
  [0.0576, 0.144, 0.4317417, 0.3505916, 0.5821862, 0.4322974],
  [0.0966, 0.144, 0.448676, 0.3683623, 0.5821883, 0.4322985],
  [0.174, 0.144, 0.4823154, 0.4036598, 0.5821904, 0.4323007],
  [0.3294, 0.144, 0.5500394, 0.4746849, 0.582187, 0.4322984],
  [0.6408, 0.144, 0.686195, 0.617623, 0.597547, 0.455342],
  [1.263, 0.144, 0.952189, 0.887366, 0.70822, 0.576616],
  [2.5074, 0.144, 1.34556, 1.28201, 1.02082, 0.875962],
  [0.0186, 0.24, 0.6789671, 0.5430673, 0.9658203, 0.7172253],
  [0.0576, 0.24, 0.6960162, 0.5609431, 0.9658239, 0.7172265],
  [0.0966, 0.24, 0.712988, 0.5787371, 0.9658246, 0.7172278],
  [0.174, 0.24, 0.7466751, 0.6140579, 0.9658247, 0.7172271],
  [0.3294, 0.24, 0.81441, 0.685051, 0.9658225, 0.7172233],
  [0.6408, 0.24, 0.950457, 0.827695, 0.965825, 0.718783],
  [1.263, 0.24, 1.222976, 1.113949, 1.017327, 0.785866],
  [2.5074, 0.24, 1.729482, 1.620277, 1.273798, 1.06162],
  [0.0381, 0.0038, 0.0358633, 0.0332815, 0.0237937, 0.0185457],
  [0.0381, 0.0094, 0.0517743, 0.0460398, 0.0444085, 0.0329459],
  [0.0381, 0.0178, 0.0752617, 0.0647423, 0.0778845, 0.0578139],
  [0.0381, 0.0312, 0.1124272, 0.0943082, 0.1314361, 0.0975422],
  [0.0381, 0.0519, 0.1695796, 0.1397928, 0.2141485, 0.1589635],
  [0.0381, 0.0864, 0.2646587, 0.2154607, 0.3520107, 0.261343],
  [0.0381, 0.144, 0.423265, 0.3416985, 0.5821903, 0.4322984],
  [0.0381, 0.24, 0.6875176, 0.5520328, 0.9658189, 0.7172221],
  [0.0771, 0.0038, 0.0499911, 0.0473505, 0.0331379, 0.0274463],
  [0.0771, 0.0094, 0.0684899, 0.0635585, 0.048983, 0.0381053],
  [0.0771, 0.0178, 0.0919362, 0.082311, 0.0786016, 0.0592045],
  [0.0771, 0.0312, 0.1291576, 0.1119299, 0.1314415, 0.097544],
  [0.0771, 0.0519, 0.186386, 0.1574779, 0.2141479, 0.1589638],
  [0.0771, 0.0864, 0.281541, 0.233201, 0.3520071, 0.2613411],
  [0.0771, 0.144, 0.4402094, 0.3594793, 0.5821886, 0.4322973],
  [0.0771, 0.24, 0.7045047, 0.5698418, 0.9658198, 0.7172221],
  [0.1353, 0.0038, 0.0644428, 0.0623218, 0.0465825, 0.0394649],
  [0.1353, 0.0094, 0.0903268, 0.0851488, 0.062484, 0.0519926],
  [0.1353, 0.0178, 0.1171608, 0.1085973, 0.0866769, 0.0681134],
  [0.1353, 0.0312, 0.1543273, 0.1383983, 0.1334764, 0.1008947],
  [0.1353, 0.0519, 0.2115733, 0.1839423, 0.214145, 0.1589938],
  [0.1353, 0.0864, 0.3067719, 0.2596948, 0.3520108, 0.2613485],
  [0.1353, 0.144, 0.465488, 0.386005, 0.5821895, 0.4322997],
  [0.1353, 0.24, 0.7298288, 0.5963952, 0.9658245, 0.7172277],
  [0.2517, 0.0038, 0.0838651, 0.0835174, 0.0678624, 0.0596119],
  [0.2517, 0.0094, 0.121101, 0.116716, 0.0904683, 0.0774838],
  [0.2517, 0.0178, 0.1598843, 0.1509337, 0.1144069, 0.0960312],
  [0.2517, 0.0312, 0.2048336, 0.1902853, 0.1516628, 0.1210118],
  [0.2517, 0.0519, 0.262235, 0.2371681, 0.2211681, 0.1689521],
  [0.2517, 0.0864, 0.357412, 0.3128499, 0.3520995, 0.2624371],
  [0.2517, 0.144, 0.5161494, 0.4391453, 0.5821899, 0.4323],
  [0.2517, 0.24, 0.780534, 0.6495382, 0.9658232, 0.7172258],
  [0.4851, 0.0038, 0.1085029, 0.1121374, 0.1006379, 0.0915065],
  [0.4851, 0.0094, 0.1618029, 0.1605777, 0.134245, 0.1188077],
  [0.4851, 0.0178, 0.2186757, 0.2114441, 0.1688562, 0.1461861],
  [0.4851, 0.0312, 0.2849144, 0.2700887, 0.2095712, 0.1777209],
  [0.4851, 0.0519, 0.3608944, 0.336822, 0.2643358, 0.2157839],
  [0.4851, 0.0864, 0.4593938, 0.4200138, 0.3738428, 0.2896299],
  [0.4851, 0.144, 0.618064, 0.546061, 0.5847447, 0.4386939],
  [0.4851, 0.24, 0.882382, 0.75631, 0.9658248, 0.7172266],
  [0.9519, 0.0038, 0.13793, 0.149742, 0.1515567, 0.1421161],
  [0.9519, 0.0094, 0.212659, 0.219154, 0.2008188, 0.183654],
  [0.9519, 0.0178, 0.294609, 0.293883, 0.252844, 0.225921],
  [0.9519, 0.0312, 0.392309, 0.381663, 0.312786, 0.273524],
  [0.9519, 0.0519, 0.505437, 0.482205, 0.381732, 0.327262],
  [0.9519, 0.0864, 0.646401, 0.606427, 0.472919, 0.395328],
  [0.9519, 0.144, 0.822358, 0.759931, 0.644131, 0.50779],
  [0.9519, 0.24, 1.086665, 0.970652, 0.980692, 0.742493],
  [1.8852, 0.0038, 0.170193, 0.198191, 0.233224, 0.224169],
  [1.8852, 0.0094, 0.273147, 0.295685, 0.303638, 0.285904],
  [1.8852, 0.0178, 0.388247, 0.402919, 0.379974, 0.350342],
  [1.8852, 0.0312, 0.528689, 0.5317, 0.470175, 0.424113],
  [1.8852, 0.0519, 0.695217, 0.682161, 0.573502, 0.506691],
  [1.8852, 0.0864, 0.905758, 0.870111, 0.701626, 0.607244],
  [1.8852, 0.144, 1.168033, 1.102012, 0.864302, 0.732429],
  [1.8852, 0.24, 1.492619, 1.386747, 1.129856, 0.908906],
]

[ss]
index_1 = [0.0186, 0.0576, 0.0966, 0.174]
index_2 = [0.001, 0.0066, 0.0122, 0.0234, 0.039]
points = [
  [0.0186, 0.001, 0.0265086, 0.0247825, 0.0171163, 0.0134853],
  [0.0186, 0.0066, 0.0520306, 0.0465336, 0.051495, 0.0408734],
  [0.0186, 0.0122, 0.0765776, 0.0673677, 0.0860544, 0.0684196],
  [0.0186, 0.0234, 0.1251637, 0.1086333, 0.1551846, 0.1235326],
  [0.0186, 0.039, 0.1925769, 0.1659092, 0.2515463, 0.2003131],
  [0.0576, 0.001, 0.0429066, 0.0410705, 0.0230482, 0.0194298],
  [0.0576, 0.0066, 0.0690713, 0.064083, 0.0517132, 0.0413068],
  [0.0576, 0.0122, 0.0937762, 0.0851138, 0.0860539, 0.0684249],
  [0.0576, 0.0234, 0.1426096, 0.1266186, 0.1551825, 0.1235326],
  [0.0576, 0.039, 0.2101976, 0.1840408, 0.2515466, 0.2003153],
  [0.0966, 0.001, 0.0544839, 0.0528855, 0.0328519, 0.0282645],
  [0.0966, 0.0066, 0.0866253, 0.0821071, 0.0565779, 0.0465671],
  [0.0966, 0.0122, 0.1112593, 0.1030869, 0.0870034, 0.0699244],
  [0.0966, 0.0234, 0.1601373, 0.1446532, 0.1551838, 0.1235277],
  [0.0966, 0.039, 0.2278097, 0.20215, 0.2515462, 0.200315],
  [0.174, 0.001, 0.0706876, 0.0699998, 0.0483822, 0.0430092],
  [0.174, 0.0066, 0.1173746, 0.1124934, 0.0744383, 0.0647799],
  [0.174, 0.0122, 0.1464315, 0.138934, 0.0981375, 0.0819308],
  [0.174, 0.0234, 0.1952321, 0.1807405, 0.1576432, 0.1271201],
  [0.174, 0.039, 0.2629288, 0.2382425, 0.2515447, 0.2003063],
  [0.0381, 0.001, 0.0350093, 0.0334139, 0.018514, 0.0151944],
  [0.0381, 0.0066, 0.0604618, 0.0552342, 0.0514558, 0.0409041],
  [0.0381, 0.0122, 0.0851381, 0.0762277, 0.0860127, 0.068407],
  [0.0381, 0.0234, 0.1338826, 0.1176362, 0.1552032, 0.1235098],
  [0.0381, 0.039, 0.2014077, 0.1749917, 0.2515308, 0.2003055],
  [0.0771, 0.001, 0.049153, 0.0473841, 0.0283908, 0.0240724],
  [0.0771, 0.0066, 0.0778069, 0.0730539, 0.0534932, 0.0434603],
  [0.0771, 0.0122, 0.1024798, 0.0940809, 0.0860243, 0.0685704],
  [0.0771, 0.0234, 0.1513515, 0.1356219, 0.1552032, 0.1235191],
  [0.0771, 0.039, 0.2190014, 0.1930902, 0.2515295, 0.2002982],
  [0.1353, 0.001, 0.063374, 0.0621586, 0.0410318, 0.0359921],
  [0.1353, 0.0066, 0.1031966, 0.0983801, 0.0645766, 0.0549289],
  [0.1353, 0.0122, 0.1288001, 0.1211392, 0.0914468, 0.074836],
  [0.1353, 0.0234, 0.177642, 0.1626514, 0.1553375, 0.1241409],
  [0.1353, 0.039, 0.2453422, 0.2201684, 0.2515458, 0.2003118],
  [0.0186, 0.0038, 0.0395328, 0.0359109, 0.0342165, 0.0271939],
  [0.0576, 0.0038, 0.0565645, 0.0533826, 0.0359203, 0.0292221],
  [0.0966, 0.0038, 0.0732655, 0.0699224, 0.0437273, 0.0371609],
  [0.174, 0.0038, 0.0979407, 0.0947726, 0.0634236, 0.0555656],
  [0.0186, 0.0094, 0.0643512, 0.0569877, 0.0687296, 0.0546468],
  [0.0576, 0.0094, 0.0814592, 0.0746409, 0.068718, 0.0546474],
  [0.0966, 0.0094, 0.0989609, 0.0926213, 0.071127, 0.0577333],
  [0.174, 0.0094, 0.1330557, 0.1267486, 0.0854479, 0.0727075],
  [0.0186, 0.0178, 0.1009104, 0.0880279, 0.1206201, 0.0959744],
  [0.0576, 0.0178, 0.118251, 0.105919, 0.1206177, 0.0959754],
  [0.0966, 0.0178, 0.1357467, 0.1239207, 0.1206198, 0.0960256],
  [0.174, 0.0178, 0.1708637, 0.16005, 0.1265659, 0.1032918],
  [0.0186, 0.0312, 0.1588855, 0.1372831, 0.2033674, 0.161923],
  [0.0576, 0.0312, 0.1764352, 0.1553536, 0.2033679, 0.161923],
  [0.0966, 0.0312, 0.1940088, 0.1734309, 0.2033685, 0.1619197],
  [0.174, 0.0312, 0.2291087, 0.2095151, 0.2036226, 0.1627703],
  [0.0381, 0.0038, 0.0479067, 0.0444996, 0.0342681, 0.0270704],
  [0.0381, 0.0094, 0.0728502, 0.0657794, 0.0687765, 0.0546439],
  [0.0381, 0.0178, 0.1095622, 0.0969797, 0.1206148, 0.0959432],
  [0.0381, 0.0312, 0.1676739, 0.1463368, 0.2033693, 0.1619],
  [0.0771, 0.0038, 0.0653537, 0.0621758, 0.0394261, 0.0326515],
  [0.0771, 0.0094, 0.0901776, 0.0836018, 0.0693689, 0.0556],
  [0.0771, 0.0178, 0.1269669, 0.1149047, 0.1206161, 0.0959436],
  [0.0771, 0.0312, 0.1852133, 0.164388, 0.2033693, 0.1619066],
  [0.1353, 0.0038, 0.0866065, 0.0832877, 0.0540511, 0.0467894],
  [0.1353, 0.0094, 0.1165296, 0.1105871, 0.0772697, 0.0641512],
  [0.1353, 0.0178, 0.1532554, 0.141927, 0.1222901, 0.0984883],
  [0.1353, 0.0312, 0.2115255, 0.1914397, 0.2033705, 0.1619144],
]

[ff]
index_1 = [0.0186, 0.0576, 0.0966, 0.174]
index_2 = [0.001, 0.0066, 0.0122, 0.0234, 0.039]
points = [
  [0.0186, 0.001, 0.0145956, 0.0140483, 0.0091888, 0.0077165],
  [0.0186, 0.0066, 0.0250818, 0.0230589, 0.021305, 0.0169235],
  [0.0186, 0.0122, 0.0350701, 0.0314942, 0.035653, 0.0282672],
  [0.0186, 0.0234, 0.054824, 0.04801, 0.0642571, 0.0510072],
  [0.0186, 0.039, 0.0821727, 0.0709217, 0.1041849, 0.0826937],
  [0.0576, 0.001, 0.0221956, 0.0224887, 0.0178227, 0.0150925],
  [0.0576, 0.0066, 0.0395273, 0.0379845, 0.0287958, 0.0243034],
  [0.0576, 0.0122, 0.050718, 0.0480258, 0.0394439, 0.0324004],
  [0.0576, 0.0234, 0.0704723, 0.0646208, 0.0649273, 0.0519676],
  [0.0576, 0.039, 0.0979028, 0.0875807, 0.1041994, 0.0827125],
  [0.0966, 0.001, 0.0266512, 0.0278533, 0.0234736, 0.0208402],
  [0.0966, 0.0066, 0.0493091, 0.0483823, 0.0385046, 0.0333107],
  [0.0966, 0.0122, 0.0643302, 0.0618368, 0.0486016, 0.0414341],
  [0.0966, 0.0234, 0.0863538, 0.0813597, 0.0701601, 0.0574933],
  [0.0966, 0.039, 0.1137293, 0.1043087, 0.1056266, 0.0847402],
  [0.174, 0.001, 0.0323919, 0.0353049, 0.0329149, 0.0301953],
  [0.174, 0.0066, 0.0627073, 0.0632617, 0.0535547, 0.0474578],
  [0.174, 0.0122, 0.0833374, 0.0819264, 0.0673971, 0.0586495],
  [0.174, 0.0234, 0.1137897, 0.1092139, 0.0880688, 0.0753831],
  [0.174, 0.039, 0.1453424, 0.1373522, 0.1175039, 0.097161],
  [0.0381, 0.001, 0.0191006, 0.018935, 0.0140759, 0.0121594],
  [0.0381, 0.0066, 0.0328561, 0.0312738, 0.0240872, 0.0198422],
  [0.0381, 0.0122, 0.0428471, 0.0397137, 0.0364183, 0.0292495],
  [0.0381, 0.0234, 0.0626303, 0.0563167, 0.0642292, 0.0509711],
  [0.0381, 0.039, 0.0900281, 0.0792407, 0.1041775, 0.0826932],
  [0.0771, 0.001, 0.0246308, 0.0253645, 0.0206873, 0.0182095],
  [0.0771, 0.0066, 0.0448195, 0.0435975, 0.034149, 0.0290912],
  [0.0771, 0.0122, 0.0580814, 0.0553778, 0.0437384, 0.0365481],
  [0.0771, 0.0234, 0.0784136, 0.072985, 0.0670001, 0.0542149],
  [0.0771, 0.039, 0.1057989, 0.095926, 0.1044011, 0.0831375],
  [0.1353, 0.001, 0.0298561, 0.0318939, 0.0284975, 0.0258868],
  [0.1353, 0.0066, 0.0566718, 0.056455, 0.0465816, 0.0407001],
  [0.1353, 0.0122, 0.0747539, 0.0726973, 0.0586393, 0.0504432],
  [0.1353, 0.0234, 0.101225, 0.0963635, 0.0783548, 0.0657727],
  [0.1353, 0.039, 0.129528, 0.1209843, 0.1104877, 0.0899788],
  [0.0186, 0.0038, 0.0199722, 0.0187641, 0.0145911, 0.0120908],
  [0.0576, 0.0038, 0.0321473, 0.0314319, 0.0240631, 0.0206091],
  [0.0966, 0.0038, 0.0395685, 0.0396042, 0.0321272, 0.0279763],
  [0.174, 0.0038, 0.0495286, 0.0512323, 0.0447527, 0.0401243],
  [0.0186, 0.0094, 0.0300915, 0.0273007, 0.0284993, 0.0226854],
  [0.0576, 0.0094, 0.0455504, 0.0433623, 0.0338965, 0.0281458],
  [0.0966, 0.0094, 0.0573778, 0.0555849, 0.0439548, 0.0376194],
  [0.174, 0.0094, 0.0737105, 0.0732476, 0.0609898, 0.0534318],
  [0.0186, 0.0178, 0.0449691, 0.0397851, 0.0499079, 0.0396347],
  [0.0576, 0.0178, 0.060604, 0.0563503, 0.0517083, 0.0417744],
  [0.0966, 0.0178, 0.0762121, 0.072406, 0.058802, 0.0489628],
  [0.174, 0.0178, 0.0997937, 0.0967047, 0.0784483, 0.0676673],
  [0.0186, 0.0312, 0.068502, 0.0594847, 0.0842165, 0.0668458],
  [0.0576, 0.0312, 0.0842065, 0.076108, 0.0842378, 0.0670083],
  [0.0966, 0.0312, 0.1000572, 0.0928372, 0.0873577, 0.0706746],
  [0.174, 0.0312, 0.1306162, 0.1242294, 0.102126, 0.0856968],
  [0.0381, 0.0038, 0.0270998, 0.0261055, 0.0190398, 0.0159443],
  [0.0381, 0.0094, 0.0378668, 0.0355234, 0.0299788, 0.0244113],
  [0.0381, 0.0178, 0.0527554, 0.048039, 0.0499775, 0.0397953],
  [0.0381, 0.0312, 0.0763479, 0.0677975, 0.0841996, 0.0668328],
  [0.0771, 0.0038, 0.036184, 0.0358253, 0.0284164, 0.024475],
  [0.0771, 0.0094, 0.0519183, 0.0499064, 0.0387587, 0.0329028],
  [0.0771, 0.0178, 0.0685474, 0.0647038, 0.0547534, 0.0448445],
  [0.0771, 0.0312, 0.0921042, 0.0844706, 0.0852687, 0.0682335],
  [0.1353, 0.0038, 0.0450973, 0.0459384, 0.0388318, 0.0344333],
  [0.1353, 0.0094, 0.0663357, 0.0651823, 0.0529787, 0.0459026],
  [0.1353, 0.0178, 0.0890679, 0.085527, 0.0683262, 0.0584287],
  [0.1353, 0.0312, 0.1158424, 0.1093995, 0.0937955, 0.0772747],
]
