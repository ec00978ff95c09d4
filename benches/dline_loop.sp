dline bias loop testbench: delay after a 5% step of the carrier period

* The comparator pattern of the dline bench runs 20 periods at 6.78 MHz, then 14 periods at 7.14 MHz.
* The bias loop must move the delay by the same 5% without ringing.
.param vh={vdd}
vhi hi 0 {vdd}
vrst rst_src 0 pwl(0 0 100n 0 101n {vh})
vb1 b1_src 0 pwl(0.000n 0 111.000n {vh} 150.000n {vh} 151.000n 0 168.000n 0 169.000n {vh} 173.000n {vh} 
+ 174.000n 0 232.000n 0 233.000n {vh} 237.000n {vh} 238.000n 0 257.500n 0 258.500n {vh} 297.500n {vh} 
+ 298.500n 0 315.500n 0 316.500n {vh} 320.500n {vh} 321.500n 0 379.500n 0 380.500n {vh} 384.500n {vh} 
+ 385.500n 0 405.000n 0 406.000n {vh} 445.000n {vh} 446.000n 0 463.000n 0 464.000n {vh} 468.000n {vh} 
+ 469.000n 0 527.000n 0 528.000n {vh} 532.000n {vh} 533.000n 0 552.500n 0 553.500n {vh} 592.500n {vh} 
+ 593.500n 0 610.500n 0 611.500n {vh} 615.500n {vh} 616.500n 0 674.500n 0 675.500n {vh} 679.500n {vh} 
+ 680.500n 0 700.000n 0 701.000n {vh} 740.000n {vh} 741.000n 0 758.000n 0 759.000n {vh} 763.000n {vh} 
+ 764.000n 0 822.000n 0 823.000n {vh} 827.000n {vh} 828.000n 0 847.500n 0 848.500n {vh} 887.500n {vh} 
+ 888.500n 0 905.500n 0 906.500n {vh} 910.500n {vh} 911.500n 0 969.500n 0 970.500n {vh} 974.500n {vh} 
+ 975.500n 0 995.000n 0 996.000n {vh} 1035.000n {vh} 1036.000n 0 1053.000n 0 1054.000n {vh} 1058.000n {vh} 
+ 1059.000n 0 1117.000n 0 1118.000n {vh} 1122.000n {vh} 1123.000n 0 1142.500n 0 1143.500n {vh} 1182.500n {vh} 
+ 1183.500n 0 1200.500n 0 1201.500n {vh} 1205.500n {vh} 1206.500n 0 1264.500n 0 1265.500n {vh} 1269.500n {vh} 
+ 1270.500n 0 1290.000n 0 1291.000n {vh} 1330.000n {vh} 1331.000n 0 1348.000n 0 1349.000n {vh} 1353.000n {vh} 
+ 1354.000n 0 1412.000n 0 1413.000n {vh} 1417.000n {vh} 1418.000n 0 1437.500n 0 1438.500n {vh} 1477.500n {vh} 
+ 1478.500n 0 1495.500n 0 1496.500n {vh} 1500.500n {vh} 1501.500n 0 1559.500n 0 1560.500n {vh} 1564.500n {vh} 
+ 1565.500n 0 1585.000n 0 1586.000n {vh} 1625.000n {vh} 1626.000n 0 1643.000n 0 1644.000n {vh} 1648.000n {vh} 
+ 1649.000n 0 1707.000n 0 1708.000n {vh} 1712.000n {vh} 1713.000n 0 1732.500n 0 1733.500n {vh} 1772.500n {vh} 
+ 1773.500n 0 1790.500n 0 1791.500n {vh} 1795.500n {vh} 1796.500n 0 1854.500n 0 1855.500n {vh} 1859.500n {vh} 
+ 1860.500n 0 1880.000n 0 1881.000n {vh} 1920.000n {vh} 1921.000n 0 1938.000n 0 1939.000n {vh} 1943.000n {vh} 
+ 1944.000n 0 2002.000n 0 2003.000n {vh} 2007.000n {vh} 2008.000n 0 2027.500n 0 2028.500n {vh} 2067.500n {vh} 
+ 2068.500n 0 2085.500n 0 2086.500n {vh} 2090.500n {vh} 2091.500n 0 2149.500n 0 2150.500n {vh} 2154.500n {vh} 
+ 2155.500n 0 2175.000n 0 2176.000n {vh} 2215.000n {vh} 2216.000n 0 2233.000n 0 2234.000n {vh} 2238.000n {vh} 
+ 2239.000n 0 2297.000n 0 2298.000n {vh} 2302.000n {vh} 2303.000n 0 2322.500n 0 2323.500n {vh} 2362.500n {vh} 
+ 2363.500n 0 2380.500n 0 2381.500n {vh} 2385.500n {vh} 2386.500n 0 2444.500n 0 2445.500n {vh} 2449.500n {vh} 
+ 2450.500n 0 2470.000n 0 2471.000n {vh} 2510.000n {vh} 2511.000n 0 2528.000n 0 2529.000n {vh} 2533.000n {vh} 
+ 2534.000n 0 2592.000n 0 2593.000n {vh} 2597.000n {vh} 2598.000n 0 2617.500n 0 2618.500n {vh} 2657.500n {vh} 
+ 2658.500n 0 2675.500n 0 2676.500n {vh} 2680.500n {vh} 2681.500n 0 2739.500n 0 2740.500n {vh} 2744.500n {vh} 
+ 2745.500n 0 2765.000n 0 2766.000n {vh} 2805.000n {vh} 2806.000n 0 2823.000n 0 2824.000n {vh} 2828.000n {vh} 
+ 2829.000n 0 2887.000n 0 2888.000n {vh} 2892.000n {vh} 2893.000n 0 2912.500n 0 2913.500n {vh} 2952.500n {vh} 
+ 2953.500n 0 2970.500n 0 2971.500n {vh} 2975.500n {vh} 2976.500n 0 3034.500n 0 3035.500n {vh} 3039.500n {vh} 
+ 3040.500n 0 3060.000n 0 3060.950n {vh} 3098.000n {vh} 3098.950n 0 3115.100n 0 3116.050n {vh} 3119.850n {vh} 
+ 3120.800n 0 3175.900n 0 3176.850n {vh} 3180.650n {vh} 3181.600n 0 3200.125n 0 3201.075n {vh} 3238.125n {vh} 
+ 3239.075n 0 3255.225n 0 3256.175n {vh} 3259.975n {vh} 3260.925n 0 3316.025n 0 3316.975n {vh} 3320.775n {vh} 
+ 3321.725n 0 3340.250n 0 3341.200n {vh} 3378.250n {vh} 3379.200n 0 3395.350n 0 3396.300n {vh} 3400.100n {vh} 
+ 3401.050n 0 3456.150n 0 3457.100n {vh} 3460.900n {vh} 3461.850n 0 3480.375n 0 3481.325n {vh} 3518.375n {vh} 
+ 3519.325n 0 3535.475n 0 3536.425n {vh} 3540.225n {vh} 3541.175n 0 3596.275n 0 3597.225n {vh} 3601.025n {vh} 
+ 3601.975n 0 3620.500n 0 3621.450n {vh} 3658.500n {vh} 3659.450n 0 3675.600n 0 3676.550n {vh} 3680.350n {vh} 
+ 3681.300n 0 3736.400n 0 3737.350n {vh} 3741.150n {vh} 3742.100n 0 3760.625n 0 3761.575n {vh} 3798.625n {vh} 
+ 3799.575n 0 3815.725n 0 3816.675n {vh} 3820.475n {vh} 3821.425n 0 3876.525n 0 3877.475n {vh} 3881.275n {vh} 
+ 3882.225n 0 3900.750n 0 3901.700n {vh} 3938.750n {vh} 3939.700n 0 3955.850n 0 3956.800n {vh} 3960.600n {vh} 
+ 3961.550n 0 4016.650n 0 4017.600n {vh} 4021.400n {vh} 4022.350n 0 4040.875n 0 4041.825n {vh} 4078.875n {vh} 
+ 4079.825n 0 4095.975n 0 4096.925n {vh} 4100.725n {vh} 4101.675n 0 4156.775n 0 4157.725n {vh} 4161.525n {vh} 
+ 4162.475n 0 4181.000n 0 4181.950n {vh} 4219.000n {vh} 4219.950n 0 4236.100n 0 4237.050n {vh} 4240.850n {vh} 
+ 4241.800n 0 4296.900n 0 4297.850n {vh} 4301.650n {vh} 4302.600n 0 4321.125n 0 4322.075n {vh} 4359.125n {vh} 
+ 4360.075n 0 4376.225n 0 4377.175n {vh} 4380.975n {vh} 4381.925n 0 4437.025n 0 4437.975n {vh} 4441.775n {vh} 
+ 4442.725n 0 4461.250n 0 4462.200n {vh} 4499.250n {vh} 4500.200n 0 4516.350n 0 4517.300n {vh} 4521.100n {vh} 
+ 4522.050n 0 4577.150n 0 4578.100n {vh} 4581.900n {vh} 4582.850n 0 4601.375n 0 4602.325n {vh} 4639.375n {vh} 
+ 4640.325n 0 4656.475n 0 4657.425n {vh} 4661.225n {vh} 4662.175n 0 4717.275n 0 4718.225n {vh} 4722.025n {vh} 
+ 4722.975n 0 4741.500n 0 4742.450n {vh} 4779.500n {vh} 4780.450n 0 4796.600n 0 4797.550n {vh} 4801.350n {vh} 
+ 4802.300n 0 4857.400n 0 4858.350n {vh} 4862.150n {vh} 4863.100n 0 4881.625n 0 4882.575n {vh} 4919.625n {vh} 
+ 4920.575n 0 4936.725n 0 4937.675n {vh} 4941.475n {vh} 4942.425n 0 4997.525n 0 4998.475n {vh} 5002.275n {vh} 
+ 5003.225n 0 5021.750n 0)
va1 a1_src 0 pwl(0.000n {vh} 111.000n 0 150.000n 0 151.000n {vh} 168.000n {vh} 169.000n 0 173.000n 0 
+ 174.000n {vh} 232.000n {vh} 233.000n 0 237.000n 0 238.000n {vh} 257.500n {vh} 258.500n 0 297.500n 0 
+ 298.500n {vh} 315.500n {vh} 316.500n 0 320.500n 0 321.500n {vh} 379.500n {vh} 380.500n 0 384.500n 0 
+ 385.500n {vh} 405.000n {vh} 406.000n 0 445.000n 0 446.000n {vh} 463.000n {vh} 464.000n 0 468.000n 0 
+ 469.000n {vh} 527.000n {vh} 528.000n 0 532.000n 0 533.000n {vh} 552.500n {vh} 553.500n 0 592.500n 0 
+ 593.500n {vh} 610.500n {vh} 611.500n 0 615.500n 0 616.500n {vh} 674.500n {vh} 675.500n 0 679.500n 0 
+ 680.500n {vh} 700.000n {vh} 701.000n 0 740.000n 0 741.000n {vh} 758.000n {vh} 759.000n 0 763.000n 0 
+ 764.000n {vh} 822.000n {vh} 823.000n 0 827.000n 0 828.000n {vh} 847.500n {vh} 848.500n 0 887.500n 0 
+ 888.500n {vh} 905.500n {vh} 906.500n 0 910.500n 0 911.500n {vh} 969.500n {vh} 970.500n 0 974.500n 0 
+ 975.500n {vh} 995.000n {vh} 996.000n 0 1035.000n 0 1036.000n {vh} 1053.000n {vh} 1054.000n 0 1058.000n 0 
+ 1059.000n {vh} 1117.000n {vh} 1118.000n 0 1122.000n 0 1123.000n {vh} 1142.500n {vh} 1143.500n 0 1182.500n 0 
+ 1183.500n {vh} 1200.500n {vh} 1201.500n 0 1205.500n 0 1206.500n {vh} 1264.500n {vh} 1265.500n 0 1269.500n 0 
+ 1270.500n {vh} 1290.000n {vh} 1291.000n 0 1330.000n 0 1331.000n {vh} 1348.000n {vh} 1349.000n 0 1353.000n 0 
+ 1354.000n {vh} 1412.000n {vh} 1413.000n 0 1417.000n 0 1418.000n {vh} 1437.500n {vh} 1438.500n 0 1477.500n 0 
+ 1478.500n {vh} 1495.500n {vh} 1496.500n 0 1500.500n 0 1501.500n {vh} 1559.500n {vh} 1560.500n 0 1564.500n 0 
+ 1565.500n {vh} 1585.000n {vh} 1586.000n 0 1625.000n 0 1626.000n {vh} 1643.000n {vh} 1644.000n 0 1648.000n 0 
+ 1649.000n {vh} 1707.000n {vh} 1708.000n 0 1712.000n 0 1713.000n {vh} 1732.500n {vh} 1733.500n 0 1772.500n 0 
+ 1773.500n {vh} 1790.500n {vh} 1791.500n 0 1795.500n 0 1796.500n {vh} 1854.500n {vh} 1855.500n 0 1859.500n 0 
+ 1860.500n {vh} 1880.000n {vh} 1881.000n 0 1920.000n 0 1921.000n {vh} 1938.000n {vh} 1939.000n 0 1943.000n 0 
+ 1944.000n {vh} 2002.000n {vh} 2003.000n 0 2007.000n 0 2008.000n {vh} 2027.500n {vh} 2028.500n 0 2067.500n 0 
+ 2068.500n {vh} 2085.500n {vh} 2086.500n 0 2090.500n 0 2091.500n {vh} 2149.500n {vh} 2150.500n 0 2154.500n 0 
+ 2155.500n {vh} 2175.000n {vh} 2176.000n 0 2215.000n 0 2216.000n {vh} 2233.000n {vh} 2234.000n 0 2238.000n 0 
+ 2239.000n {vh} 2297.000n {vh} 2298.000n 0 2302.000n 0 2303.000n {vh} 2322.500n {vh} 2323.500n 0 2362.500n 0 
+ 2363.500n {vh} 2380.500n {vh} 2381.500n 0 2385.500n 0 2386.500n {vh} 2444.500n {vh} 2445.500n 0 2449.500n 0 
+ 2450.500n {vh} 2470.000n {vh} 2471.000n 0 2510.000n 0 2511.000n {vh} 2528.000n {vh} 2529.000n 0 2533.000n 0 
+ 2534.000n {vh} 2592.000n {vh} 2593.000n 0 2597.000n 0 2598.000n {vh} 2617.500n {vh} 2618.500n 0 2657.500n 0 
+ 2658.500n {vh} 2675.500n {vh} 2676.500n 0 2680.500n 0 2681.500n {vh} 2739.500n {vh} 2740.500n 0 2744.500n 0 
+ 2745.500n {vh} 2765.000n {vh} 2766.000n 0 2805.000n 0 2806.000n {vh} 2823.000n {vh} 2824.000n 0 2828.000n 0 
+ 2829.000n {vh} 2887.000n {vh} 2888.000n 0 2892.000n 0 2893.000n {vh} 2912.500n {vh} 2913.500n 0 2952.500n 0 
+ 2953.500n {vh} 2970.500n {vh} 2971.500n 0 2975.500n 0 2976.500n {vh} 3034.500n {vh} 3035.500n 0 3039.500n 0 
+ 3040.500n {vh} 3060.000n {vh} 3060.950n 0 3098.000n 0 3098.950n {vh} 3115.100n {vh} 3116.050n 0 3119.850n 0 
+ 3120.800n {vh} 3175.900n {vh} 3176.850n 0 3180.650n 0 3181.600n {vh} 3200.125n {vh} 3201.075n 0 3238.125n 0 
+ 3239.075n {vh} 3255.225n {vh} 3256.175n 0 3259.975n 0 3260.925n {vh} 3316.025n {vh} 3316.975n 0 3320.775n 0 
+ 3321.725n {vh} 3340.250n {vh} 3341.200n 0 3378.250n 0 3379.200n {vh} 3395.350n {vh} 3396.300n 0 3400.100n 0 
+ 3401.050n {vh} 3456.150n {vh} 3457.100n 0 3460.900n 0 3461.850n {vh} 3480.375n {vh} 3481.325n 0 3518.375n 0 
+ 3519.325n {vh} 3535.475n {vh} 3536.425n 0 3540.225n 0 3541.175n {vh} 3596.275n {vh} 3597.225n 0 3601.025n 0 
+ 3601.975n {vh} 3620.500n {vh} 3621.450n 0 3658.500n 0 3659.450n {vh} 3675.600n {vh} 3676.550n 0 3680.350n 0 
+ 3681.300n {vh} 3736.400n {vh} 3737.350n 0 3741.150n 0 3742.100n {vh} 3760.625n {vh} 3761.575n 0 3798.625n 0 
+ 3799.575n {vh} 3815.725n {vh} 3816.675n 0 3820.475n 0 3821.425n {vh} 3876.525n {vh} 3877.475n 0 3881.275n 0 
+ 3882.225n {vh} 3900.750n {vh} 3901.700n 0 3938.750n 0 3939.700n {vh} 3955.850n {vh} 3956.800n 0 3960.600n 0 
+ 3961.550n {vh} 4016.650n {vh} 4017.600n 0 4021.400n 0 4022.350n {vh} 4040.875n {vh} 4041.825n 0 4078.875n 0 
+ 4079.825n {vh} 4095.975n {vh} 4096.925n 0 4100.725n 0 4101.675n {vh} 4156.775n {vh} 4157.725n 0 4161.525n 0 
+ 4162.475n {vh} 4181.000n {vh} 4181.950n 0 4219.000n 0 4219.950n {vh} 4236.100n {vh} 4237.050n 0 4240.850n 0 
+ 4241.800n {vh} 4296.900n {vh} 4297.850n 0 4301.650n 0 4302.600n {vh} 4321.125n {vh} 4322.075n 0 4359.125n 0 
+ 4360.075n {vh} 4376.225n {vh} 4377.175n 0 4380.975n 0 4381.925n {vh} 4437.025n {vh} 4437.975n 0 4441.775n 0 
+ 4442.725n {vh} 4461.250n {vh} 4462.200n 0 4499.250n 0 4500.200n {vh} 4516.350n {vh} 4517.300n 0 4521.100n 0 
+ 4522.050n {vh} 4577.150n {vh} 4578.100n 0 4581.900n 0 4582.850n {vh} 4601.375n {vh} 4602.325n 0 4639.375n 0 
+ 4640.325n {vh} 4656.475n {vh} 4657.425n 0 4661.225n 0 4662.175n {vh} 4717.275n {vh} 4718.225n 0 4722.025n 0 
+ 4722.975n {vh} 4741.500n {vh} 4742.450n 0 4779.500n 0 4780.450n {vh} 4796.600n {vh} 4797.550n 0 4801.350n 0 
+ 4802.300n {vh} 4857.400n {vh} 4858.350n 0 4862.150n 0 4863.100n {vh} 4881.625n {vh} 4882.575n 0 4919.625n 0 
+ 4920.575n {vh} 4936.725n {vh} 4937.675n 0 4941.475n 0 4942.425n {vh} 4997.525n {vh} 4998.475n 0 5002.275n 0 
+ 5003.225n {vh} 5021.750n {vh})
vb2 b2_src 0 pwl(0.000n 0 158.000n 0 159.000n {vh} 163.000n {vh} 164.000n 0 183.750n 0 184.750n {vh} 
+ 223.750n {vh} 224.750n 0 242.000n 0 243.000n {vh} 247.000n {vh} 248.000n 0 257.500n 0 305.500n 0 
+ 306.500n {vh} 310.500n {vh} 311.500n 0 331.250n 0 332.250n {vh} 371.250n {vh} 372.250n 0 389.500n 0 
+ 390.500n {vh} 394.500n {vh} 395.500n 0 405.000n 0 453.000n 0 454.000n {vh} 458.000n {vh} 459.000n 0 
+ 478.750n 0 479.750n {vh} 518.750n {vh} 519.750n 0 537.000n 0 538.000n {vh} 542.000n {vh} 543.000n 0 
+ 552.500n 0 600.500n 0 601.500n {vh} 605.500n {vh} 606.500n 0 626.250n 0 627.250n {vh} 666.250n {vh} 
+ 667.250n 0 684.500n 0 685.500n {vh} 689.500n {vh} 690.500n 0 700.000n 0 748.000n 0 749.000n {vh} 
+ 753.000n {vh} 754.000n 0 773.750n 0 774.750n {vh} 813.750n {vh} 814.750n 0 832.000n 0 833.000n {vh} 
+ 837.000n {vh} 838.000n 0 847.500n 0 895.500n 0 896.500n {vh} 900.500n {vh} 901.500n 0 921.250n 0 
+ 922.250n {vh} 961.250n {vh} 962.250n 0 979.500n 0 980.500n {vh} 984.500n {vh} 985.500n 0 995.000n 0 
+ 1043.000n 0 1044.000n {vh} 1048.000n {vh} 1049.000n 0 1068.750n 0 1069.750n {vh} 1108.750n {vh} 1109.750n 0 
+ 1127.000n 0 1128.000n {vh} 1132.000n {vh} 1133.000n 0 1142.500n 0 1190.500n 0 1191.500n {vh} 1195.500n {vh} 
+ 1196.500n 0 1216.250n 0 1217.250n {vh} 1256.250n {vh} 1257.250n 0 1274.500n 0 1275.500n {vh} 1279.500n {vh} 
+ 1280.500n 0 1290.000n 0 1338.000n 0 1339.000n {vh} 1343.000n {vh} 1344.000n 0 1363.750n 0 1364.750n {vh} 
+ 1403.750n {vh} 1404.750n 0 1422.000n 0 1423.000n {vh} 1427.000n {vh} 1428.000n 0 1437.500n 0 1485.500n 0 
+ 1486.500n {vh} 1490.500n {vh} 1491.500n 0 1511.250n 0 1512.250n {vh} 1551.250n {vh} 1552.250n 0 1569.500n 0 
+ 1570.500n {vh} 1574.500n {vh} 1575.500n 0 1585.000n 0 1633.000n 0 1634.000n {vh} 1638.000n {vh} 1639.000n 0 
+ 1658.750n 0 1659.750n {vh} 1698.750n {vh} 1699.750n 0 1717.000n 0 1718.000n {vh} 1722.000n {vh} 1723.000n 0 
+ 1732.500n 0 1780.500n 0 1781.500n {vh} 1785.500n {vh} 1786.500n 0 1806.250n 0 1807.250n {vh} 1846.250n {vh} 
+ 1847.250n 0 1864.500n 0 1865.500n {vh} 1869.500n {vh} 1870.500n 0 1880.000n 0 1928.000n 0 1929.000n {vh} 
+ 1933.000n {vh} 1934.000n 0 1953.750n 0 1954.750n {vh} 1993.750n {vh} 1994.750n 0 2012.000n 0 2013.000n {vh} 
+ 2017.000n {vh} 2018.000n 0 2027.500n 0 2075.500n 0 2076.500n {vh} 2080.500n {vh} 2081.500n 0 2101.250n 0 
+ 2102.250n {vh} 2141.250n {vh} 2142.250n 0 2159.500n 0 2160.500n {vh} 2164.500n {vh} 2165.500n 0 2175.000n 0 
+ 2223.000n 0 2224.000n {vh} 2228.000n {vh} 2229.000n 0 2248.750n 0 2249.750n {vh} 2288.750n {vh} 2289.750n 0 
+ 2307.000n 0 2308.000n {vh} 2312.000n {vh} 2313.000n 0 2322.500n 0 2370.500n 0 2371.500n {vh} 2375.500n {vh} 
+ 2376.500n 0 2396.250n 0 2397.250n {vh} 2436.250n {vh} 2437.250n 0 2454.500n 0 2455.500n {vh} 2459.500n {vh} 
+ 2460.500n 0 2470.000n 0 2518.000n 0 2519.000n {vh} 2523.000n {vh} 2524.000n 0 2543.750n 0 2544.750n {vh} 
+ 2583.750n {vh} 2584.750n 0 2602.000n 0 2603.000n {vh} 2607.000n {vh} 2608.000n 0 2617.500n 0 2665.500n 0 
+ 2666.500n {vh} 2670.500n {vh} 2671.500n 0 2691.250n 0 2692.250n {vh} 2731.250n {vh} 2732.250n 0 2749.500n 0 
+ 2750.500n {vh} 2754.500n {vh} 2755.500n 0 2765.000n 0 2813.000n 0 2814.000n {vh} 2818.000n {vh} 2819.000n 0 
+ 2838.750n 0 2839.750n {vh} 2878.750n {vh} 2879.750n 0 2897.000n 0 2898.000n {vh} 2902.000n {vh} 2903.000n 0 
+ 2912.500n 0 2960.500n 0 2961.500n {vh} 2965.500n {vh} 2966.500n 0 2986.250n 0 2987.250n {vh} 3026.250n {vh} 
+ 3027.250n 0 3044.500n 0 3045.500n {vh} 3049.500n {vh} 3050.500n 0 3060.000n 0 3105.600n 0 3106.550n {vh} 
+ 3110.350n {vh} 3111.300n 0 3130.062n 0 3131.012n {vh} 3168.062n {vh} 3169.012n 0 3185.400n 0 3186.350n {vh} 
+ 3190.150n {vh} 3191.100n 0 3200.125n 0 3245.725n 0 3246.675n {vh} 3250.475n {vh} 3251.425n 0 3270.188n 0 
+ 3271.137n {vh} 3308.188n {vh} 3309.137n 0 3325.525n 0 3326.475n {vh} 3330.275n {vh} 3331.225n 0 3340.250n 0 
+ 3385.850n 0 3386.800n {vh} 3390.600n {vh} 3391.550n 0 3410.312n 0 3411.262n {vh} 3448.312n {vh} 3449.262n 0 
+ 3465.650n 0 3466.600n {vh} 3470.400n {vh} 3471.350n 0 3480.375n 0 3525.975n 0 3526.925n {vh} 3530.725n {vh} 
+ 3531.675n 0 3550.438n 0 3551.387n {vh} 3588.438n {vh} 3589.387n 0 3605.775n 0 3606.725n {vh} 3610.525n {vh} 
+ 3611.475n 0 3620.500n 0 3666.100n 0 3667.050n {vh} 3670.850n {vh} 3671.800n 0 3690.562n 0 3691.512n {vh} 
+ 3728.562n {vh} 3729.512n 0 3745.900n 0 3746.850n {vh} 3750.650n {vh} 3751.600n 0 3760.625n 0 3806.225n 0 
+ 3807.175n {vh} 3810.975n {vh} 3811.925n 0 3830.688n 0 3831.637n {vh} 3868.688n {vh} 3869.637n 0 3886.025n 0 
+ 3886.975n {vh} 3890.775n {vh} 3891.725n 0 3900.750n 0 3946.350n 0 3947.300n {vh} 3951.100n {vh} 3952.050n 0 
+ 3970.812n 0 3971.762n {vh} 4008.812n {vh} 4009.762n 0 4026.150n 0 4027.100n {vh} 4030.900n {vh} 4031.850n 0 
+ 4040.875n 0 4086.475n 0 4087.425n {vh} 4091.225n {vh} 4092.175n 0 4110.938n 0 4111.887n {vh} 4148.938n {vh} 
+ 4149.887n 0 4166.275n 0 4167.225n {vh} 4171.025n {vh} 4171.975n 0 4181.000n 0 4226.600n 0 4227.550n {vh} 
+ 4231.350n {vh} 4232.300n 0 4251.062n 0 4252.012n {vh} 4289.062n {vh} 4290.012n 0 4306.400n 0 4307.350n {vh} 
+ 4311.150n {vh} 4312.100n 0 4321.125n 0 4366.725n 0 4367.675n {vh} 4371.475n {vh} 4372.425n 0 4391.188n 0 
+ 4392.137n {vh} 4429.188n {vh} 4430.137n 0 4446.525n 0 4447.475n {vh} 4451.275n {vh} 4452.225n 0 4461.250n 0 
+ 4506.850n 0 4507.800n {vh} 4511.600n {vh} 4512.550n 0 4531.312n 0 4532.262n {vh} 4569.312n {vh} 4570.262n 0 
+ 4586.650n 0 4587.600n {vh} 4591.400n {vh} 4592.350n 0 4601.375n 0 4646.975n 0 4647.925n {vh} 4651.725n {vh} 
+ 4652.675n 0 4671.438n 0 4672.387n {vh} 4709.438n {vh} 4710.387n 0 4726.775n 0 4727.725n {vh} 4731.525n {vh} 
+ 4732.475n 0 4741.500n 0 4787.100n 0 4788.050n {vh} 4791.850n {vh} 4792.800n 0 4811.562n 0 4812.512n {vh} 
+ 4849.562n {vh} 4850.512n 0 4866.900n 0 4867.850n {vh} 4871.650n {vh} 4872.600n 0 4881.625n 0 4927.225n 0 
+ 4928.175n {vh} 4931.975n {vh} 4932.925n 0 4951.688n 0 4952.637n {vh} 4989.688n {vh} 4990.637n 0 5007.025n 0 
+ 5007.975n {vh} 5011.775n {vh} 5012.725n 0 5021.750n 0)
va2 a2_src 0 pwl(0.000n {vh} 158.000n {vh} 159.000n 0 163.000n 0 164.000n {vh} 183.750n {vh} 184.750n 0 
+ 223.750n 0 224.750n {vh} 242.000n {vh} 243.000n 0 247.000n 0 248.000n {vh} 257.500n {vh} 305.500n {vh} 
+ 306.500n 0 310.500n 0 311.500n {vh} 331.250n {vh} 332.250n 0 371.250n 0 372.250n {vh} 389.500n {vh} 
+ 390.500n 0 394.500n 0 395.500n {vh} 405.000n {vh} 453.000n {vh} 454.000n 0 458.000n 0 459.000n {vh} 
+ 478.750n {vh} 479.750n 0 518.750n 0 519.750n {vh} 537.000n {vh} 538.000n 0 542.000n 0 543.000n {vh} 
+ 552.500n {vh} 600.500n {vh} 601.500n 0 605.500n 0 606.500n {vh} 626.250n {vh} 627.250n 0 666.250n 0 
+ 667.250n {vh} 684.500n {vh} 685.500n 0 689.500n 0 690.500n {vh} 700.000n {vh} 748.000n {vh} 749.000n 0 
+ 753.000n 0 754.000n {vh} 773.750n {vh} 774.750n 0 813.750n 0 814.750n {vh} 832.000n {vh} 833.000n 0 
+ 837.000n 0 838.000n {vh} 847.500n {vh} 895.500n {vh} 896.500n 0 900.500n 0 901.500n {vh} 921.250n {vh} 
+ 922.250n 0 961.250n 0 962.250n {vh} 979.500n {vh} 980.500n 0 984.500n 0 985.500n {vh} 995.000n {vh} 
+ 1043.000n {vh} 1044.000n 0 1048.000n 0 1049.000n {vh} 1068.750n {vh} 1069.750n 0 1108.750n 0 1109.750n {vh} 
+ 1127.000n {vh} 1128.000n 0 1132.000n 0 1133.000n {vh} 1142.500n {vh} 1190.500n {vh} 1191.500n 0 1195.500n 0 
+ 1196.500n {vh} 1216.250n {vh} 1217.250n 0 1256.250n 0 1257.250n {vh} 1274.500n {vh} 1275.500n 0 1279.500n 0 
+ 1280.500n {vh} 1290.000n {vh} 1338.000n {vh} 1339.000n 0 1343.000n 0 1344.000n {vh} 1363.750n {vh} 
+ 1364.750n 0 1403.750n 0 1404.750n {vh} 1422.000n {vh} 1423.000n 0 1427.000n 0 1428.000n {vh} 1437.500n {vh} 
+ 1485.500n {vh} 1486.500n 0 1490.500n 0 1491.500n {vh} 1511.250n {vh} 1512.250n 0 1551.250n 0 1552.250n {vh} 
+ 1569.500n {vh} 1570.500n 0 1574.500n 0 1575.500n {vh} 1585.000n {vh} 1633.000n {vh} 1634.000n 0 1638.000n 0 
+ 1639.000n {vh} 1658.750n {vh} 1659.750n 0 1698.750n 0 1699.750n {vh} 1717.000n {vh} 1718.000n 0 1722.000n 0 
+ 1723.000n {vh} 1732.500n {vh} 1780.500n {vh} 1781.500n 0 1785.500n 0 1786.500n {vh} 1806.250n {vh} 
+ 1807.250n 0 1846.250n 0 1847.250n {vh} 1864.500n {vh} 1865.500n 0 1869.500n 0 1870.500n {vh} 1880.000n {vh} 
+ 1928.000n {vh} 1929.000n 0 1933.000n 0 1934.000n {vh} 1953.750n {vh} 1954.750n 0 1993.750n 0 1994.750n {vh} 
+ 2012.000n {vh} 2013.000n 0 2017.000n 0 2018.000n {vh} 2027.500n {vh} 2075.500n {vh} 2076.500n 0 2080.500n 0 
+ 2081.500n {vh} 2101.250n {vh} 2102.250n 0 2141.250n 0 2142.250n {vh} 2159.500n {vh} 2160.500n 0 2164.500n 0 
+ 2165.500n {vh} 2175.000n {vh} 2223.000n {vh} 2224.000n 0 2228.000n 0 2229.000n {vh} 2248.750n {vh} 
+ 2249.750n 0 2288.750n 0 2289.750n {vh} 2307.000n {vh} 2308.000n 0 2312.000n 0 2313.000n {vh} 2322.500n {vh} 
+ 2370.500n {vh} 2371.500n 0 2375.500n 0 2376.500n {vh} 2396.250n {vh} 2397.250n 0 2436.250n 0 2437.250n {vh} 
+ 2454.500n {vh} 2455.500n 0 2459.500n 0 2460.500n {vh} 2470.000n {vh} 2518.000n {vh} 2519.000n 0 2523.000n 0 
+ 2524.000n {vh} 2543.750n {vh} 2544.750n 0 2583.750n 0 2584.750n {vh} 2602.000n {vh} 2603.000n 0 2607.000n 0 
+ 2608.000n {vh} 2617.500n {vh} 2665.500n {vh} 2666.500n 0 2670.500n 0 2671.500n {vh} 2691.250n {vh} 
+ 2692.250n 0 2731.250n 0 2732.250n {vh} 2749.500n {vh} 2750.500n 0 2754.500n 0 2755.500n {vh} 2765.000n {vh} 
+ 2813.000n {vh} 2814.000n 0 2818.000n 0 2819.000n {vh} 2838.750n {vh} 2839.750n 0 2878.750n 0 2879.750n {vh} 
+ 2897.000n {vh} 2898.000n 0 2902.000n 0 2903.000n {vh} 2912.500n {vh} 2960.500n {vh} 2961.500n 0 2965.500n 0 
+ 2966.500n {vh} 2986.250n {vh} 2987.250n 0 3026.250n 0 3027.250n {vh} 3044.500n {vh} 3045.500n 0 3049.500n 0 
+ 3050.500n {vh} 3060.000n {vh} 3105.600n {vh} 3106.550n 0 3110.350n 0 3111.300n {vh} 3130.062n {vh} 
+ 3131.012n 0 3168.062n 0 3169.012n {vh} 3185.400n {vh} 3186.350n 0 3190.150n 0 3191.100n {vh} 3200.125n {vh} 
+ 3245.725n {vh} 3246.675n 0 3250.475n 0 3251.425n {vh} 3270.188n {vh} 3271.137n 0 3308.188n 0 3309.137n {vh} 
+ 3325.525n {vh} 3326.475n 0 3330.275n 0 3331.225n {vh} 3340.250n {vh} 3385.850n {vh} 3386.800n 0 3390.600n 0 
+ 3391.550n {vh} 3410.312n {vh} 3411.262n 0 3448.312n 0 3449.262n {vh} 3465.650n {vh} 3466.600n 0 3470.400n 0 
+ 3471.350n {vh} 3480.375n {vh} 3525.975n {vh} 3526.925n 0 3530.725n 0 3531.675n {vh} 3550.438n {vh} 
+ 3551.387n 0 3588.438n 0 3589.387n {vh} 3605.775n {vh} 3606.725n 0 3610.525n 0 3611.475n {vh} 3620.500n {vh} 
+ 3666.100n {vh} 3667.050n 0 3670.850n 0 3671.800n {vh} 3690.562n {vh} 3691.512n 0 3728.562n 0 3729.512n {vh} 
+ 3745.900n {vh} 3746.850n 0 3750.650n 0 3751.600n {vh} 3760.625n {vh} 3806.225n {vh} 3807.175n 0 3810.975n 0 
+ 3811.925n {vh} 3830.688n {vh} 3831.637n 0 3868.688n 0 3869.637n {vh} 3886.025n {vh} 3886.975n 0 3890.775n 0 
+ 3891.725n {vh} 3900.750n {vh} 3946.350n {vh} 3947.300n 0 3951.100n 0 3952.050n {vh} 3970.812n {vh} 
+ 3971.762n 0 4008.812n 0 4009.762n {vh} 4026.150n {vh} 4027.100n 0 4030.900n 0 4031.850n {vh} 4040.875n {vh} 
+ 4086.475n {vh} 4087.425n 0 4091.225n 0 4092.175n {vh} 4110.938n {vh} 4111.887n 0 4148.938n 0 4149.887n {vh} 
+ 4166.275n {vh} 4167.225n 0 4171.025n 0 4171.975n {vh} 4181.000n {vh} 4226.600n {vh} 4227.550n 0 4231.350n 0 
+ 4232.300n {vh} 4251.062n {vh} 4252.012n 0 4289.062n 0 4290.012n {vh} 4306.400n {vh} 4307.350n 0 4311.150n 0 
+ 4312.100n {vh} 4321.125n {vh} 4366.725n {vh} 4367.675n 0 4371.475n 0 4372.425n {vh} 4391.188n {vh} 
+ 4392.137n 0 4429.188n 0 4430.137n {vh} 4446.525n {vh} 4447.475n 0 4451.275n 0 4452.225n {vh} 4461.250n {vh} 
+ 4506.850n {vh} 4507.800n 0 4511.600n 0 4512.550n {vh} 4531.312n {vh} 4532.262n 0 4569.312n 0 4570.262n {vh} 
+ 4586.650n {vh} 4587.600n 0 4591.400n 0 4592.350n {vh} 4601.375n {vh} 4646.975n {vh} 4647.925n 0 4651.725n 0 
+ 4652.675n {vh} 4671.438n {vh} 4672.387n 0 4709.438n 0 4710.387n {vh} 4726.775n {vh} 4727.725n 0 4731.525n 0 
+ 4732.475n {vh} 4741.500n {vh} 4787.100n {vh} 4788.050n 0 4791.850n 0 4792.800n {vh} 4811.562n {vh} 
+ 4812.512n 0 4849.562n 0 4850.512n {vh} 4866.900n {vh} 4867.850n 0 4871.650n 0 4872.600n {vh} 4881.625n {vh} 
+ 4927.225n {vh} 4928.175n 0 4931.975n 0 4932.925n {vh} 4951.688n {vh} 4952.637n 0 4989.688n 0 4990.637n {vh} 
+ 5007.025n {vh} 5007.975n 0 5011.775n 0 5012.725n {vh} 5021.750n {vh})

* comparator outputs and code 64 through 1 kohm, t and td loaded as in the dline bench
vs hi vdd 0
rrst rst_src rst_n 1k
rb1 b1_src below1 1k
ra1 a1_src above1 1k
rb2 b2_src below2 1k
ra2 a2_src above2 1k
rc6 hi c6 1k
rc5 0 c5 1k
rc4 0 c4 1k
rc3 0 c3 1k
rc2 0 c2 1k
rc1 0 c1 1k
rc0 0 c0 1k
xdut vdd 0 rst_n below1 above1 below2 above2 c6 c5 c4 c3 c2 c1 c0 t td dline
xlt1 t 0 0 hi hi lt1 sky130_fd_sc_hd__inv_2
xlt2 t 0 0 hi hi lt2 sky130_fd_sc_hd__inv_2
xlt3 t 0 0 hi hi lt3 sky130_fd_sc_hd__inv_1
xld1 td 0 0 hi hi ld1 sky130_fd_sc_hd__inv_2
xld2 td 0 0 hi hi ld2 sky130_fd_sc_hd__inv_2
xld3 td 0 0 hi hi ld3 sky130_fd_sc_hd__inv_1

* The slow ramps need a tight truncation error: at the default trtol the delay scatters by 0.2 ns from
* period to period, which hides a 0.5 ns step.
.option klu method=trap reltol=1e-3 trtol=1

.control
set num_threads=1
save v(hi) v(t) v(td) v(xdut.vc) i(vs)
tran 0.5n 5030n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata record.txt v(hi) v(t) v(td) v(xdut.vc) i(vs)
rusage time
.endc
.end
