* ramp input, written by measure/stimulus.py; do not edit
* 3 warm-up conversions at 0 V, then 80 interleaved ramp conversions
.param ramp_warmup=3 ramp_conversions=80
VRAMPP inp_src 0 pwl(0.000n 1.1000 2.500n 1.1000 2.600n 1.1000 5.000n 1.1000 5.100n 1.1000 7.500n 1.1000 7.600n 0.9000 10.000n 0.9000 10.100n 1.3000 12.500n 1.3000 12.600n 0.9100 15.000n 0.9100 15.100n 1.2900 17.500n 1.2900 17.600n 0.9200 20.000n 0.9200 20.100n 1.2800 22.500n 1.2800 22.600n 0.9300 25.000n 0.9300 25.100n 1.2700 27.500n 1.2700 27.600n 0.9400 30.000n 0.9400 30.100n 1.2600 32.500n 1.2600 32.600n 0.9500 35.000n 0.9500 35.100n 1.2500 37.500n 1.2500 37.600n 0.9600 40.000n 0.9600 40.100n 1.2400 42.500n 1.2400 42.600n 0.9700 45.000n 0.9700 45.100n 1.2300 47.500n 1.2300 47.600n 0.9800 50.000n 0.9800 50.100n 1.2200 52.500n 1.2200 52.600n 0.9900 55.000n 0.9900 55.100n 1.2100 57.500n 1.2100 57.600n 1.0000 60.000n 1.0000 60.100n 1.2000 62.500n 1.2000 62.600n 1.0100 65.000n 1.0100 65.100n 1.1900 67.500n 1.1900 67.600n 1.0200 70.000n 1.0200 70.100n 1.1800 72.500n 1.1800 72.600n 1.0300 75.000n 1.0300 75.100n 1.1700 77.500n 1.1700 77.600n 1.0400 80.000n 1.0400 80.100n 1.1600 82.500n 1.1600 82.600n 1.0500 85.000n 1.0500 85.100n 1.1500 87.500n 1.1500 87.600n 1.0600 90.000n 1.0600 90.100n 1.1400 92.500n 1.1400 92.600n 1.0700 95.000n 1.0700 95.100n 1.1300 97.500n 1.1300 97.600n 1.0800 100.000n 1.0800 100.100n 1.1200 102.500n 1.1200 102.600n 1.0900 105.000n 1.0900 105.100n 1.1100 107.500n 1.1100 107.600n 1.1000 110.000n 1.1000 110.100n 1.1000 112.500n 1.1000 112.600n 1.1100 115.000n 1.1100 115.100n 1.0900 117.500n 1.0900 117.600n 1.1200 120.000n 1.1200 120.100n 1.0800 122.500n 1.0800 122.600n 1.1300 125.000n 1.1300 125.100n 1.0700 127.500n 1.0700 127.600n 1.1400 130.000n 1.1400 130.100n 1.0600 132.500n 1.0600 132.600n 1.1500 135.000n 1.1500 135.100n 1.0500 137.500n 1.0500 137.600n 1.1600 140.000n 1.1600 140.100n 1.0400 142.500n 1.0400 142.600n 1.1700 145.000n 1.1700 145.100n 1.0300 147.500n 1.0300 147.600n 1.1800 150.000n 1.1800 150.100n 1.0200 152.500n 1.0200 152.600n 1.1900 155.000n 1.1900 155.100n 1.0100 157.500n 1.0100 157.600n 1.2000 160.000n 1.2000 160.100n 1.0000 162.500n 1.0000 162.600n 1.2100 165.000n 1.2100 165.100n 0.9900 167.500n 0.9900 167.600n 1.2200 170.000n 1.2200 170.100n 0.9800 172.500n 0.9800 172.600n 1.2300 175.000n 1.2300 175.100n 0.9700 177.500n 0.9700 177.600n 1.2400 180.000n 1.2400 180.100n 0.9600 182.500n 0.9600 182.600n 1.2500 185.000n 1.2500 185.100n 0.9500 187.500n 0.9500 187.600n 1.2600 190.000n 1.2600 190.100n 0.9400 192.500n 0.9400 192.600n 1.2700 195.000n 1.2700 195.100n 0.9300 197.500n 0.9300 197.600n 1.2800 200.000n 1.2800 200.100n 0.9200 202.500n 0.9200 202.600n 1.2900 205.000n 1.2900 205.100n 0.9100)
VRAMPN inn_src 0 pwl(0.000n 1.1000 2.500n 1.1000 2.600n 1.1000 5.000n 1.1000 5.100n 1.1000 7.500n 1.1000 7.600n 1.3000 10.000n 1.3000 10.100n 0.9000 12.500n 0.9000 12.600n 1.2900 15.000n 1.2900 15.100n 0.9100 17.500n 0.9100 17.600n 1.2800 20.000n 1.2800 20.100n 0.9200 22.500n 0.9200 22.600n 1.2700 25.000n 1.2700 25.100n 0.9300 27.500n 0.9300 27.600n 1.2600 30.000n 1.2600 30.100n 0.9400 32.500n 0.9400 32.600n 1.2500 35.000n 1.2500 35.100n 0.9500 37.500n 0.9500 37.600n 1.2400 40.000n 1.2400 40.100n 0.9600 42.500n 0.9600 42.600n 1.2300 45.000n 1.2300 45.100n 0.9700 47.500n 0.9700 47.600n 1.2200 50.000n 1.2200 50.100n 0.9800 52.500n 0.9800 52.600n 1.2100 55.000n 1.2100 55.100n 0.9900 57.500n 0.9900 57.600n 1.2000 60.000n 1.2000 60.100n 1.0000 62.500n 1.0000 62.600n 1.1900 65.000n 1.1900 65.100n 1.0100 67.500n 1.0100 67.600n 1.1800 70.000n 1.1800 70.100n 1.0200 72.500n 1.0200 72.600n 1.1700 75.000n 1.1700 75.100n 1.0300 77.500n 1.0300 77.600n 1.1600 80.000n 1.1600 80.100n 1.0400 82.500n 1.0400 82.600n 1.1500 85.000n 1.1500 85.100n 1.0500 87.500n 1.0500 87.600n 1.1400 90.000n 1.1400 90.100n 1.0600 92.500n 1.0600 92.600n 1.1300 95.000n 1.1300 95.100n 1.0700 97.500n 1.0700 97.600n 1.1200 100.000n 1.1200 100.100n 1.0800 102.500n 1.0800 102.600n 1.1100 105.000n 1.1100 105.100n 1.0900 107.500n 1.0900 107.600n 1.1000 110.000n 1.1000 110.100n 1.1000 112.500n 1.1000 112.600n 1.0900 115.000n 1.0900 115.100n 1.1100 117.500n 1.1100 117.600n 1.0800 120.000n 1.0800 120.100n 1.1200 122.500n 1.1200 122.600n 1.0700 125.000n 1.0700 125.100n 1.1300 127.500n 1.1300 127.600n 1.0600 130.000n 1.0600 130.100n 1.1400 132.500n 1.1400 132.600n 1.0500 135.000n 1.0500 135.100n 1.1500 137.500n 1.1500 137.600n 1.0400 140.000n 1.0400 140.100n 1.1600 142.500n 1.1600 142.600n 1.0300 145.000n 1.0300 145.100n 1.1700 147.500n 1.1700 147.600n 1.0200 150.000n 1.0200 150.100n 1.1800 152.500n 1.1800 152.600n 1.0100 155.000n 1.0100 155.100n 1.1900 157.500n 1.1900 157.600n 1.0000 160.000n 1.0000 160.100n 1.2000 162.500n 1.2000 162.600n 0.9900 165.000n 0.9900 165.100n 1.2100 167.500n 1.2100 167.600n 0.9800 170.000n 0.9800 170.100n 1.2200 172.500n 1.2200 172.600n 0.9700 175.000n 0.9700 175.100n 1.2300 177.500n 1.2300 177.600n 0.9600 180.000n 0.9600 180.100n 1.2400 182.500n 1.2400 182.600n 0.9500 185.000n 0.9500 185.100n 1.2500 187.500n 1.2500 187.600n 0.9400 190.000n 0.9400 190.100n 1.2600 192.500n 1.2600 192.600n 0.9300 195.000n 0.9300 195.100n 1.2700 197.500n 1.2700 197.600n 0.9200 200.000n 0.9200 200.100n 1.2800 202.500n 1.2800 202.600n 0.9100 205.000n 0.9100 205.100n 1.2900)
