* pair measure case: gp never leaves v66
* expect error
Vd18 d18 0 pwl(0.0000n 1.8 0.9500n 1.8 1.0500n 0 3.9500n 0 4.0500n 1.8 13.4500n 1.8 13.5500n 0 16.4500n 0 16.5500n 1.8 25.9500n 1.8 26.0500n 0 28.9500n 0 29.0500n 1.8 38.4500n 1.8 38.5500n 0 41.4500n 0 41.5500n 1.8 50.9500n 1.8 51.0500n 0 51.5500n 0 51.6500n 1.8 63.4500n 1.8 63.5500n 0 64.1500n 0 64.2500n 1.8 75.9500n 1.8 76.0500n 0 76.7500n 0 76.8500n 1.8 88.4500n 1.8 88.5500n 0 89.3500n 0 89.4500n 1.8 100.9500n 1.8 101.0500n 0 101.9500n 0 102.0500n 1.8 113.4500n 1.8 113.5500n 0 114.5500n 0 114.6500n 1.8 125.9500n 1.8 126.0500n 0 127.1500n 0 127.2500n 1.8 138.4500n 1.8 138.5500n 0 139.7500n 0 139.8500n 1.8 150.9500n 1.8 151.0500n 0 152.3500n 0 152.4500n 1.8 163.4500n 1.8 163.5500n 0 164.9500n 0 165.0500n 1.8 175.9500n 1.8 176.0500n 0 177.5500n 0 177.6500n 1.8 188.4500n 1.8 188.5500n 0 190.1500n 0 190.2500n 1.8 200.9500n 1.8 201.0500n 0 202.7500n 0 202.8500n 1.8 213.4500n 1.8 213.5500n 0 215.3500n 0 215.4500n 1.8 225.9500n 1.8 226.0500n 0 227.9500n 0 228.0500n 1.8 240.0000n 1.8)
Vin in 0 pwl(0.0000n 3.3 1.2500n 3.3 1.3500n 0 4.2500n 0 4.3500n 3.3 13.7500n 3.3 13.8500n 0 16.7500n 0 16.8500n 3.3 26.2500n 3.3 26.3500n 0 29.2500n 0 29.3500n 3.3 38.7500n 3.3 38.8500n 0 41.7500n 0 41.8500n 3.3 51.2500n 3.3 51.3500n 0 51.8500n 0 51.9500n 3.3 63.7500n 3.3 63.8500n 0 64.4500n 0 64.5500n 3.3 76.2500n 3.3 76.3500n 0 77.0500n 0 77.1500n 3.3 88.7500n 3.3 88.8500n 0 89.6500n 0 89.7500n 3.3 101.2500n 3.3 101.3500n 0 102.2500n 0 102.3500n 3.3 113.7500n 3.3 113.8500n 0 114.8500n 0 114.9500n 3.3 126.2500n 3.3 126.3500n 0 127.4500n 0 127.5500n 3.3 138.7500n 3.3 138.8500n 0 140.0500n 0 140.1500n 3.3 151.2500n 3.3 151.3500n 0 152.6500n 0 152.7500n 3.3 163.7500n 3.3 163.8500n 0 165.2500n 0 165.3500n 3.3 176.2500n 3.3 176.3500n 0 177.8500n 0 177.9500n 3.3 188.7500n 3.3 188.8500n 0 190.4500n 0 190.5500n 3.3 201.2500n 3.3 201.3500n 0 203.0500n 0 203.1500n 3.3 213.7500n 3.3 213.8500n 0 215.6500n 0 215.7500n 3.3 226.2500n 3.3 226.3500n 0 228.2500n 0 228.3500n 3.3 240.0000n 3.3)
Vout out 0 pwl(0n 6.6 240n 6.6)
Vv66 v66 0 6.6
Rv66 v66 0 660k
Vv33 v33 0 3.3
Rv33 v33 0 330k
Rd18 d18 0 1k
Rin in 0 1k
Rout out 0 1k
