* stepped tone of the p1db and drv_stage benches
* tone amplitude from -22 dBm available power, 30 cycles a step: two coarse steps
* in the linear range (-22 and -16 dBm), then 1 dB steps from -13 to 0 dBm
VAMP amp 0 pwl(
+ 0.0000n 0.07105 5.7143n 0.07105 5.7343n 0.14176 11.4286n 0.14176
+ 11.4486n 0.20024 17.1429n 0.20024 17.1629n 0.22467 22.8571n 0.22467
+ 22.8771n 0.25208 28.5714n 0.25208 28.5914n 0.28284 34.2857n 0.28284
+ 34.3057n 0.31735 40.0000n 0.31735 40.0200n 0.35608 45.7143n 0.35608
+ 45.7343n 0.39953 51.4286n 0.39953 51.4486n 0.44828 57.1429n 0.44828
+ 57.1629n 0.50297 62.8571n 0.50297 62.8771n 0.56435 68.5714n 0.56435
+ 68.5914n 0.63321 74.2857n 0.63321 74.3057n 0.71047 80.0000n 0.71047
+ 80.0200n 0.79716 85.7143n 0.79716 85.7343n 0.89443 91.4286n 0.89443)
