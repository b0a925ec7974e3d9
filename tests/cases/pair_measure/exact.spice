* pair measure case: gp 0.6 ns behind on the fall and 0.8 ns on the rise, every width passed
* expect delay_fall_ns=0.6 delay_rise_ns=0.8 delay_spread_ns=0.2 pair_fall_ns=0.9 pair_rise_ns=1.1 first_fall_ns=0.6 gp_idle_drop_v=0 i66_ua=10 i_v33_ua=10 pulse_offset_ns=0.2 pulse_error_ns=0
Vd18 d18 0 pwl(0.0000n 1.8 0.9500n 1.8 1.0500n 0 3.9500n 0 4.0500n 1.8 13.4500n 1.8 13.5500n 0 16.4500n 0 16.5500n 1.8 25.9500n 1.8 26.0500n 0 28.9500n 0 29.0500n 1.8 38.4500n 1.8 38.5500n 0 41.4500n 0 41.5500n 1.8 50.9500n 1.8 51.0500n 0 51.5500n 0 51.6500n 1.8 63.4500n 1.8 63.5500n 0 64.1500n 0 64.2500n 1.8 75.9500n 1.8 76.0500n 0 76.7500n 0 76.8500n 1.8 88.4500n 1.8 88.5500n 0 89.3500n 0 89.4500n 1.8 100.9500n 1.8 101.0500n 0 101.9500n 0 102.0500n 1.8 113.4500n 1.8 113.5500n 0 114.5500n 0 114.6500n 1.8 125.9500n 1.8 126.0500n 0 127.1500n 0 127.2500n 1.8 138.4500n 1.8 138.5500n 0 139.7500n 0 139.8500n 1.8 150.9500n 1.8 151.0500n 0 152.3500n 0 152.4500n 1.8 163.4500n 1.8 163.5500n 0 164.9500n 0 165.0500n 1.8 175.9500n 1.8 176.0500n 0 177.5500n 0 177.6500n 1.8 188.4500n 1.8 188.5500n 0 190.1500n 0 190.2500n 1.8 200.9500n 1.8 201.0500n 0 202.7500n 0 202.8500n 1.8 213.4500n 1.8 213.5500n 0 215.3500n 0 215.4500n 1.8 225.9500n 1.8 226.0500n 0 227.9500n 0 228.0500n 1.8 240.0000n 1.8)
Vin in 0 pwl(0.0000n 3.3 1.2500n 3.3 1.3500n 0 4.2500n 0 4.3500n 3.3 13.7500n 3.3 13.8500n 0 16.7500n 0 16.8500n 3.3 26.2500n 3.3 26.3500n 0 29.2500n 0 29.3500n 3.3 38.7500n 3.3 38.8500n 0 41.7500n 0 41.8500n 3.3 51.2500n 3.3 51.3500n 0 51.8500n 0 51.9500n 3.3 63.7500n 3.3 63.8500n 0 64.4500n 0 64.5500n 3.3 76.2500n 3.3 76.3500n 0 77.0500n 0 77.1500n 3.3 88.7500n 3.3 88.8500n 0 89.6500n 0 89.7500n 3.3 101.2500n 3.3 101.3500n 0 102.2500n 0 102.3500n 3.3 113.7500n 3.3 113.8500n 0 114.8500n 0 114.9500n 3.3 126.2500n 3.3 126.3500n 0 127.4500n 0 127.5500n 3.3 138.7500n 3.3 138.8500n 0 140.0500n 0 140.1500n 3.3 151.2500n 3.3 151.3500n 0 152.6500n 0 152.7500n 3.3 163.7500n 3.3 163.8500n 0 165.2500n 0 165.3500n 3.3 176.2500n 3.3 176.3500n 0 177.8500n 0 177.9500n 3.3 188.7500n 3.3 188.8500n 0 190.4500n 0 190.5500n 3.3 201.2500n 3.3 201.3500n 0 203.0500n 0 203.1500n 3.3 213.7500n 3.3 213.8500n 0 215.6500n 0 215.7500n 3.3 226.2500n 3.3 226.3500n 0 228.2500n 0 228.3500n 3.3 240.0000n 3.3)
Vout out 0 pwl(0.0000n 6.6 1.8500n 6.6 1.9500n 3.3 5.0500n 3.3 5.1500n 6.6 14.3500n 6.6 14.4500n 3.3 17.5500n 3.3 17.6500n 6.6 26.8500n 6.6 26.9500n 3.3 30.0500n 3.3 30.1500n 6.6 39.3500n 6.6 39.4500n 3.3 42.5500n 3.3 42.6500n 6.6 51.8500n 6.6 51.9500n 3.3 52.6500n 3.3 52.7500n 6.6 64.3500n 6.6 64.4500n 3.3 65.2500n 3.3 65.3500n 6.6 76.8500n 6.6 76.9500n 3.3 77.8500n 3.3 77.9500n 6.6 89.3500n 6.6 89.4500n 3.3 90.4500n 3.3 90.5500n 6.6 101.8500n 6.6 101.9500n 3.3 103.0500n 3.3 103.1500n 6.6 114.3500n 6.6 114.4500n 3.3 115.6500n 3.3 115.7500n 6.6 126.8500n 6.6 126.9500n 3.3 128.2500n 3.3 128.3500n 6.6 139.3500n 6.6 139.4500n 3.3 140.8500n 3.3 140.9500n 6.6 151.8500n 6.6 151.9500n 3.3 153.4500n 3.3 153.5500n 6.6 164.3500n 6.6 164.4500n 3.3 166.0500n 3.3 166.1500n 6.6 176.8500n 6.6 176.9500n 3.3 178.6500n 3.3 178.7500n 6.6 189.3500n 6.6 189.4500n 3.3 191.2500n 3.3 191.3500n 6.6 201.8500n 6.6 201.9500n 3.3 203.8500n 3.3 203.9500n 6.6 214.3500n 6.6 214.4500n 3.3 216.4500n 3.3 216.5500n 6.6 226.8500n 6.6 226.9500n 3.3 229.0500n 3.3 229.1500n 6.6 240.0000n 6.6)
Vv66 v66 0 6.6
Rv66 v66 0 660k
Vv33 v33 0 3.3
Rv33 v33 0 330k
Rd18 d18 0 1k
Rin in 0 1k
Rout out 0 1k
