* Switch lines of the linearity and model benches. Every step of STEP flips
* exactly one line: the five binary lines follow a reflected Gray code inside
* each group of 32, and the thermometer advances by one line between groups.
* CODE carries the code that the lines spell. GROUP at k+1 switches group k
* alone.

* steps 0 to 255, each held 1 us after a 2 ns ramp
* The ramp is drawn in eight segments, because every vertex is a breakpoint
* that restarts the time step small: with two vertices a flip at ff,
* sample 1 took steps that Newton could not follow.
* written by: python3 benches/stimulus.py --staircase 256 1000 2 8
vstep STEP 0 dc 0 pwl(0 0 1000n 0 1000.25n 0.125 1000.50n 0.25 1000.75n 0.375 1001n 0.5 1001.25n 0.625 1001.50n 0.75
+ 1001.75n 0.875 1002n 1 2000n 1 2000.25n 1.125 2000.50n 1.25 2000.75n 1.375 2001n 1.5 2001.25n 1.625
+ 2001.50n 1.75 2001.75n 1.875 2002n 2 3000n 2 3000.25n 2.125 3000.50n 2.25 3000.75n 2.375 3001n 2.5
+ 3001.25n 2.625 3001.50n 2.75 3001.75n 2.875 3002n 3 4000n 3 4000.25n 3.125 4000.50n 3.25 4000.75n 3.375
+ 4001n 3.5 4001.25n 3.625 4001.50n 3.75 4001.75n 3.875 4002n 4 5000n 4 5000.25n 4.125 5000.50n 4.25
+ 5000.75n 4.375 5001n 4.5 5001.25n 4.625 5001.50n 4.75 5001.75n 4.875 5002n 5 6000n 5 6000.25n 5.125
+ 6000.50n 5.25 6000.75n 5.375 6001n 5.5 6001.25n 5.625 6001.50n 5.75 6001.75n 5.875 6002n 6 7000n 6
+ 7000.25n 6.125 7000.50n 6.25 7000.75n 6.375 7001n 6.5 7001.25n 6.625 7001.50n 6.75 7001.75n 6.875 7002n 7
+ 8000n 7 8000.25n 7.125 8000.50n 7.25 8000.75n 7.375 8001n 7.5 8001.25n 7.625 8001.50n 7.75 8001.75n 7.875
+ 8002n 8 9000n 8 9000.25n 8.125 9000.50n 8.25 9000.75n 8.375 9001n 8.5 9001.25n 8.625 9001.50n 8.75
+ 9001.75n 8.875 9002n 9 10000n 9 10000.25n 9.125 10000.50n 9.25 10000.75n 9.375 10001n 9.5 10001.25n 9.625
+ 10001.50n 9.75 10001.75n 9.875 10002n 10 11000n 10 11000.25n 10.125 11000.50n 10.25 11000.75n 10.375 11001n 10.5
+ 11001.25n 10.625 11001.50n 10.75 11001.75n 10.875 11002n 11 12000n 11 12000.25n 11.125 12000.50n 11.25 12000.75n 11.375
+ 12001n 11.5 12001.25n 11.625 12001.50n 11.75 12001.75n 11.875 12002n 12 13000n 12 13000.25n 12.125 13000.50n 12.25
+ 13000.75n 12.375 13001n 12.5 13001.25n 12.625 13001.50n 12.75 13001.75n 12.875 13002n 13 14000n 13 14000.25n 13.125
+ 14000.50n 13.25 14000.75n 13.375 14001n 13.5 14001.25n 13.625 14001.50n 13.75 14001.75n 13.875 14002n 14 15000n 14
+ 15000.25n 14.125 15000.50n 14.25 15000.75n 14.375 15001n 14.5 15001.25n 14.625 15001.50n 14.75 15001.75n 14.875 15002n 15
+ 16000n 15 16000.25n 15.125 16000.50n 15.25 16000.75n 15.375 16001n 15.5 16001.25n 15.625 16001.50n 15.75 16001.75n 15.875
+ 16002n 16 17000n 16 17000.25n 16.125 17000.50n 16.25 17000.75n 16.375 17001n 16.5 17001.25n 16.625 17001.50n 16.75
+ 17001.75n 16.875 17002n 17 18000n 17 18000.25n 17.125 18000.50n 17.25 18000.75n 17.375 18001n 17.5 18001.25n 17.625
+ 18001.50n 17.75 18001.75n 17.875 18002n 18 19000n 18 19000.25n 18.125 19000.50n 18.25 19000.75n 18.375 19001n 18.5
+ 19001.25n 18.625 19001.50n 18.75 19001.75n 18.875 19002n 19 20000n 19 20000.25n 19.125 20000.50n 19.25 20000.75n 19.375
+ 20001n 19.5 20001.25n 19.625 20001.50n 19.75 20001.75n 19.875 20002n 20 21000n 20 21000.25n 20.125 21000.50n 20.25
+ 21000.75n 20.375 21001n 20.5 21001.25n 20.625 21001.50n 20.75 21001.75n 20.875 21002n 21 22000n 21 22000.25n 21.125
+ 22000.50n 21.25 22000.75n 21.375 22001n 21.5 22001.25n 21.625 22001.50n 21.75 22001.75n 21.875 22002n 22 23000n 22
+ 23000.25n 22.125 23000.50n 22.25 23000.75n 22.375 23001n 22.5 23001.25n 22.625 23001.50n 22.75 23001.75n 22.875 23002n 23
+ 24000n 23 24000.25n 23.125 24000.50n 23.25 24000.75n 23.375 24001n 23.5 24001.25n 23.625 24001.50n 23.75 24001.75n 23.875
+ 24002n 24 25000n 24 25000.25n 24.125 25000.50n 24.25 25000.75n 24.375 25001n 24.5 25001.25n 24.625 25001.50n 24.75
+ 25001.75n 24.875 25002n 25 26000n 25 26000.25n 25.125 26000.50n 25.25 26000.75n 25.375 26001n 25.5 26001.25n 25.625
+ 26001.50n 25.75 26001.75n 25.875 26002n 26 27000n 26 27000.25n 26.125 27000.50n 26.25 27000.75n 26.375 27001n 26.5
+ 27001.25n 26.625 27001.50n 26.75 27001.75n 26.875 27002n 27 28000n 27 28000.25n 27.125 28000.50n 27.25 28000.75n 27.375
+ 28001n 27.5 28001.25n 27.625 28001.50n 27.75 28001.75n 27.875 28002n 28 29000n 28 29000.25n 28.125 29000.50n 28.25
+ 29000.75n 28.375 29001n 28.5 29001.25n 28.625 29001.50n 28.75 29001.75n 28.875 29002n 29 30000n 29 30000.25n 29.125
+ 30000.50n 29.25 30000.75n 29.375 30001n 29.5 30001.25n 29.625 30001.50n 29.75 30001.75n 29.875 30002n 30 31000n 30
+ 31000.25n 30.125 31000.50n 30.25 31000.75n 30.375 31001n 30.5 31001.25n 30.625 31001.50n 30.75 31001.75n 30.875 31002n 31
+ 32000n 31 32000.25n 31.125 32000.50n 31.25 32000.75n 31.375 32001n 31.5 32001.25n 31.625 32001.50n 31.75 32001.75n 31.875
+ 32002n 32 33000n 32 33000.25n 32.125 33000.50n 32.25 33000.75n 32.375 33001n 32.5 33001.25n 32.625 33001.50n 32.75
+ 33001.75n 32.875 33002n 33 34000n 33 34000.25n 33.125 34000.50n 33.25 34000.75n 33.375 34001n 33.5 34001.25n 33.625
+ 34001.50n 33.75 34001.75n 33.875 34002n 34 35000n 34 35000.25n 34.125 35000.50n 34.25 35000.75n 34.375 35001n 34.5
+ 35001.25n 34.625 35001.50n 34.75 35001.75n 34.875 35002n 35 36000n 35 36000.25n 35.125 36000.50n 35.25 36000.75n 35.375
+ 36001n 35.5 36001.25n 35.625 36001.50n 35.75 36001.75n 35.875 36002n 36 37000n 36 37000.25n 36.125 37000.50n 36.25
+ 37000.75n 36.375 37001n 36.5 37001.25n 36.625 37001.50n 36.75 37001.75n 36.875 37002n 37 38000n 37 38000.25n 37.125
+ 38000.50n 37.25 38000.75n 37.375 38001n 37.5 38001.25n 37.625 38001.50n 37.75 38001.75n 37.875 38002n 38 39000n 38
+ 39000.25n 38.125 39000.50n 38.25 39000.75n 38.375 39001n 38.5 39001.25n 38.625 39001.50n 38.75 39001.75n 38.875 39002n 39
+ 40000n 39 40000.25n 39.125 40000.50n 39.25 40000.75n 39.375 40001n 39.5 40001.25n 39.625 40001.50n 39.75 40001.75n 39.875
+ 40002n 40 41000n 40 41000.25n 40.125 41000.50n 40.25 41000.75n 40.375 41001n 40.5 41001.25n 40.625 41001.50n 40.75
+ 41001.75n 40.875 41002n 41 42000n 41 42000.25n 41.125 42000.50n 41.25 42000.75n 41.375 42001n 41.5 42001.25n 41.625
+ 42001.50n 41.75 42001.75n 41.875 42002n 42 43000n 42 43000.25n 42.125 43000.50n 42.25 43000.75n 42.375 43001n 42.5
+ 43001.25n 42.625 43001.50n 42.75 43001.75n 42.875 43002n 43 44000n 43 44000.25n 43.125 44000.50n 43.25 44000.75n 43.375
+ 44001n 43.5 44001.25n 43.625 44001.50n 43.75 44001.75n 43.875 44002n 44 45000n 44 45000.25n 44.125 45000.50n 44.25
+ 45000.75n 44.375 45001n 44.5 45001.25n 44.625 45001.50n 44.75 45001.75n 44.875 45002n 45 46000n 45 46000.25n 45.125
+ 46000.50n 45.25 46000.75n 45.375 46001n 45.5 46001.25n 45.625 46001.50n 45.75 46001.75n 45.875 46002n 46 47000n 46
+ 47000.25n 46.125 47000.50n 46.25 47000.75n 46.375 47001n 46.5 47001.25n 46.625 47001.50n 46.75 47001.75n 46.875 47002n 47
+ 48000n 47 48000.25n 47.125 48000.50n 47.25 48000.75n 47.375 48001n 47.5 48001.25n 47.625 48001.50n 47.75 48001.75n 47.875
+ 48002n 48 49000n 48 49000.25n 48.125 49000.50n 48.25 49000.75n 48.375 49001n 48.5 49001.25n 48.625 49001.50n 48.75
+ 49001.75n 48.875 49002n 49 50000n 49 50000.25n 49.125 50000.50n 49.25 50000.75n 49.375 50001n 49.5 50001.25n 49.625
+ 50001.50n 49.75 50001.75n 49.875 50002n 50 51000n 50 51000.25n 50.125 51000.50n 50.25 51000.75n 50.375 51001n 50.5
+ 51001.25n 50.625 51001.50n 50.75 51001.75n 50.875 51002n 51 52000n 51 52000.25n 51.125 52000.50n 51.25 52000.75n 51.375
+ 52001n 51.5 52001.25n 51.625 52001.50n 51.75 52001.75n 51.875 52002n 52 53000n 52 53000.25n 52.125 53000.50n 52.25
+ 53000.75n 52.375 53001n 52.5 53001.25n 52.625 53001.50n 52.75 53001.75n 52.875 53002n 53 54000n 53 54000.25n 53.125
+ 54000.50n 53.25 54000.75n 53.375 54001n 53.5 54001.25n 53.625 54001.50n 53.75 54001.75n 53.875 54002n 54 55000n 54
+ 55000.25n 54.125 55000.50n 54.25 55000.75n 54.375 55001n 54.5 55001.25n 54.625 55001.50n 54.75 55001.75n 54.875 55002n 55
+ 56000n 55 56000.25n 55.125 56000.50n 55.25 56000.75n 55.375 56001n 55.5 56001.25n 55.625 56001.50n 55.75 56001.75n 55.875
+ 56002n 56 57000n 56 57000.25n 56.125 57000.50n 56.25 57000.75n 56.375 57001n 56.5 57001.25n 56.625 57001.50n 56.75
+ 57001.75n 56.875 57002n 57 58000n 57 58000.25n 57.125 58000.50n 57.25 58000.75n 57.375 58001n 57.5 58001.25n 57.625
+ 58001.50n 57.75 58001.75n 57.875 58002n 58 59000n 58 59000.25n 58.125 59000.50n 58.25 59000.75n 58.375 59001n 58.5
+ 59001.25n 58.625 59001.50n 58.75 59001.75n 58.875 59002n 59 60000n 59 60000.25n 59.125 60000.50n 59.25 60000.75n 59.375
+ 60001n 59.5 60001.25n 59.625 60001.50n 59.75 60001.75n 59.875 60002n 60 61000n 60 61000.25n 60.125 61000.50n 60.25
+ 61000.75n 60.375 61001n 60.5 61001.25n 60.625 61001.50n 60.75 61001.75n 60.875 61002n 61 62000n 61 62000.25n 61.125
+ 62000.50n 61.25 62000.75n 61.375 62001n 61.5 62001.25n 61.625 62001.50n 61.75 62001.75n 61.875 62002n 62 63000n 62
+ 63000.25n 62.125 63000.50n 62.25 63000.75n 62.375 63001n 62.5 63001.25n 62.625 63001.50n 62.75 63001.75n 62.875 63002n 63
+ 64000n 63 64000.25n 63.125 64000.50n 63.25 64000.75n 63.375 64001n 63.5 64001.25n 63.625 64001.50n 63.75 64001.75n 63.875
+ 64002n 64 65000n 64 65000.25n 64.125 65000.50n 64.25 65000.75n 64.375 65001n 64.5 65001.25n 64.625 65001.50n 64.75
+ 65001.75n 64.875 65002n 65 66000n 65 66000.25n 65.125 66000.50n 65.25 66000.75n 65.375 66001n 65.5 66001.25n 65.625
+ 66001.50n 65.75 66001.75n 65.875 66002n 66 67000n 66 67000.25n 66.125 67000.50n 66.25 67000.75n 66.375 67001n 66.5
+ 67001.25n 66.625 67001.50n 66.75 67001.75n 66.875 67002n 67 68000n 67 68000.25n 67.125 68000.50n 67.25 68000.75n 67.375
+ 68001n 67.5 68001.25n 67.625 68001.50n 67.75 68001.75n 67.875 68002n 68 69000n 68 69000.25n 68.125 69000.50n 68.25
+ 69000.75n 68.375 69001n 68.5 69001.25n 68.625 69001.50n 68.75 69001.75n 68.875 69002n 69 70000n 69 70000.25n 69.125
+ 70000.50n 69.25 70000.75n 69.375 70001n 69.5 70001.25n 69.625 70001.50n 69.75 70001.75n 69.875 70002n 70 71000n 70
+ 71000.25n 70.125 71000.50n 70.25 71000.75n 70.375 71001n 70.5 71001.25n 70.625 71001.50n 70.75 71001.75n 70.875 71002n 71
+ 72000n 71 72000.25n 71.125 72000.50n 71.25 72000.75n 71.375 72001n 71.5 72001.25n 71.625 72001.50n 71.75 72001.75n 71.875
+ 72002n 72 73000n 72 73000.25n 72.125 73000.50n 72.25 73000.75n 72.375 73001n 72.5 73001.25n 72.625 73001.50n 72.75
+ 73001.75n 72.875 73002n 73 74000n 73 74000.25n 73.125 74000.50n 73.25 74000.75n 73.375 74001n 73.5 74001.25n 73.625
+ 74001.50n 73.75 74001.75n 73.875 74002n 74 75000n 74 75000.25n 74.125 75000.50n 74.25 75000.75n 74.375 75001n 74.5
+ 75001.25n 74.625 75001.50n 74.75 75001.75n 74.875 75002n 75 76000n 75 76000.25n 75.125 76000.50n 75.25 76000.75n 75.375
+ 76001n 75.5 76001.25n 75.625 76001.50n 75.75 76001.75n 75.875 76002n 76 77000n 76 77000.25n 76.125 77000.50n 76.25
+ 77000.75n 76.375 77001n 76.5 77001.25n 76.625 77001.50n 76.75 77001.75n 76.875 77002n 77 78000n 77 78000.25n 77.125
+ 78000.50n 77.25 78000.75n 77.375 78001n 77.5 78001.25n 77.625 78001.50n 77.75 78001.75n 77.875 78002n 78 79000n 78
+ 79000.25n 78.125 79000.50n 78.25 79000.75n 78.375 79001n 78.5 79001.25n 78.625 79001.50n 78.75 79001.75n 78.875 79002n 79
+ 80000n 79 80000.25n 79.125 80000.50n 79.25 80000.75n 79.375 80001n 79.5 80001.25n 79.625 80001.50n 79.75 80001.75n 79.875
+ 80002n 80 81000n 80 81000.25n 80.125 81000.50n 80.25 81000.75n 80.375 81001n 80.5 81001.25n 80.625 81001.50n 80.75
+ 81001.75n 80.875 81002n 81 82000n 81 82000.25n 81.125 82000.50n 81.25 82000.75n 81.375 82001n 81.5 82001.25n 81.625
+ 82001.50n 81.75 82001.75n 81.875 82002n 82 83000n 82 83000.25n 82.125 83000.50n 82.25 83000.75n 82.375 83001n 82.5
+ 83001.25n 82.625 83001.50n 82.75 83001.75n 82.875 83002n 83 84000n 83 84000.25n 83.125 84000.50n 83.25 84000.75n 83.375
+ 84001n 83.5 84001.25n 83.625 84001.50n 83.75 84001.75n 83.875 84002n 84 85000n 84 85000.25n 84.125 85000.50n 84.25
+ 85000.75n 84.375 85001n 84.5 85001.25n 84.625 85001.50n 84.75 85001.75n 84.875 85002n 85 86000n 85 86000.25n 85.125
+ 86000.50n 85.25 86000.75n 85.375 86001n 85.5 86001.25n 85.625 86001.50n 85.75 86001.75n 85.875 86002n 86 87000n 86
+ 87000.25n 86.125 87000.50n 86.25 87000.75n 86.375 87001n 86.5 87001.25n 86.625 87001.50n 86.75 87001.75n 86.875 87002n 87
+ 88000n 87 88000.25n 87.125 88000.50n 87.25 88000.75n 87.375 88001n 87.5 88001.25n 87.625 88001.50n 87.75 88001.75n 87.875
+ 88002n 88 89000n 88 89000.25n 88.125 89000.50n 88.25 89000.75n 88.375 89001n 88.5 89001.25n 88.625 89001.50n 88.75
+ 89001.75n 88.875 89002n 89 90000n 89 90000.25n 89.125 90000.50n 89.25 90000.75n 89.375 90001n 89.5 90001.25n 89.625
+ 90001.50n 89.75 90001.75n 89.875 90002n 90 91000n 90 91000.25n 90.125 91000.50n 90.25 91000.75n 90.375 91001n 90.5
+ 91001.25n 90.625 91001.50n 90.75 91001.75n 90.875 91002n 91 92000n 91 92000.25n 91.125 92000.50n 91.25 92000.75n 91.375
+ 92001n 91.5 92001.25n 91.625 92001.50n 91.75 92001.75n 91.875 92002n 92 93000n 92 93000.25n 92.125 93000.50n 92.25
+ 93000.75n 92.375 93001n 92.5 93001.25n 92.625 93001.50n 92.75 93001.75n 92.875 93002n 93 94000n 93 94000.25n 93.125
+ 94000.50n 93.25 94000.75n 93.375 94001n 93.5 94001.25n 93.625 94001.50n 93.75 94001.75n 93.875 94002n 94 95000n 94
+ 95000.25n 94.125 95000.50n 94.25 95000.75n 94.375 95001n 94.5 95001.25n 94.625 95001.50n 94.75 95001.75n 94.875 95002n 95
+ 96000n 95 96000.25n 95.125 96000.50n 95.25 96000.75n 95.375 96001n 95.5 96001.25n 95.625 96001.50n 95.75 96001.75n 95.875
+ 96002n 96 97000n 96 97000.25n 96.125 97000.50n 96.25 97000.75n 96.375 97001n 96.5 97001.25n 96.625 97001.50n 96.75
+ 97001.75n 96.875 97002n 97 98000n 97 98000.25n 97.125 98000.50n 97.25 98000.75n 97.375 98001n 97.5 98001.25n 97.625
+ 98001.50n 97.75 98001.75n 97.875 98002n 98 99000n 98 99000.25n 98.125 99000.50n 98.25 99000.75n 98.375 99001n 98.5
+ 99001.25n 98.625 99001.50n 98.75 99001.75n 98.875 99002n 99 100000n 99 100000.25n 99.125 100000.50n 99.25 100000.75n 99.375
+ 100001n 99.5 100001.25n 99.625 100001.50n 99.75 100001.75n 99.875 100002n 100 101000n 100 101000.25n 100.125 101000.50n 100.25
+ 101000.75n 100.375 101001n 100.5 101001.25n 100.625 101001.50n 100.75 101001.75n 100.875 101002n 101 102000n 101 102000.25n 101.125
+ 102000.50n 101.25 102000.75n 101.375 102001n 101.5 102001.25n 101.625 102001.50n 101.75 102001.75n 101.875 102002n 102 103000n 102
+ 103000.25n 102.125 103000.50n 102.25 103000.75n 102.375 103001n 102.5 103001.25n 102.625 103001.50n 102.75 103001.75n 102.875 103002n 103
+ 104000n 103 104000.25n 103.125 104000.50n 103.25 104000.75n 103.375 104001n 103.5 104001.25n 103.625 104001.50n 103.75 104001.75n 103.875
+ 104002n 104 105000n 104 105000.25n 104.125 105000.50n 104.25 105000.75n 104.375 105001n 104.5 105001.25n 104.625 105001.50n 104.75
+ 105001.75n 104.875 105002n 105 106000n 105 106000.25n 105.125 106000.50n 105.25 106000.75n 105.375 106001n 105.5 106001.25n 105.625
+ 106001.50n 105.75 106001.75n 105.875 106002n 106 107000n 106 107000.25n 106.125 107000.50n 106.25 107000.75n 106.375 107001n 106.5
+ 107001.25n 106.625 107001.50n 106.75 107001.75n 106.875 107002n 107 108000n 107 108000.25n 107.125 108000.50n 107.25 108000.75n 107.375
+ 108001n 107.5 108001.25n 107.625 108001.50n 107.75 108001.75n 107.875 108002n 108 109000n 108 109000.25n 108.125 109000.50n 108.25
+ 109000.75n 108.375 109001n 108.5 109001.25n 108.625 109001.50n 108.75 109001.75n 108.875 109002n 109 110000n 109 110000.25n 109.125
+ 110000.50n 109.25 110000.75n 109.375 110001n 109.5 110001.25n 109.625 110001.50n 109.75 110001.75n 109.875 110002n 110 111000n 110
+ 111000.25n 110.125 111000.50n 110.25 111000.75n 110.375 111001n 110.5 111001.25n 110.625 111001.50n 110.75 111001.75n 110.875 111002n 111
+ 112000n 111 112000.25n 111.125 112000.50n 111.25 112000.75n 111.375 112001n 111.5 112001.25n 111.625 112001.50n 111.75 112001.75n 111.875
+ 112002n 112 113000n 112 113000.25n 112.125 113000.50n 112.25 113000.75n 112.375 113001n 112.5 113001.25n 112.625 113001.50n 112.75
+ 113001.75n 112.875 113002n 113 114000n 113 114000.25n 113.125 114000.50n 113.25 114000.75n 113.375 114001n 113.5 114001.25n 113.625
+ 114001.50n 113.75 114001.75n 113.875 114002n 114 115000n 114 115000.25n 114.125 115000.50n 114.25 115000.75n 114.375 115001n 114.5
+ 115001.25n 114.625 115001.50n 114.75 115001.75n 114.875 115002n 115 116000n 115 116000.25n 115.125 116000.50n 115.25 116000.75n 115.375
+ 116001n 115.5 116001.25n 115.625 116001.50n 115.75 116001.75n 115.875 116002n 116 117000n 116 117000.25n 116.125 117000.50n 116.25
+ 117000.75n 116.375 117001n 116.5 117001.25n 116.625 117001.50n 116.75 117001.75n 116.875 117002n 117 118000n 117 118000.25n 117.125
+ 118000.50n 117.25 118000.75n 117.375 118001n 117.5 118001.25n 117.625 118001.50n 117.75 118001.75n 117.875 118002n 118 119000n 118
+ 119000.25n 118.125 119000.50n 118.25 119000.75n 118.375 119001n 118.5 119001.25n 118.625 119001.50n 118.75 119001.75n 118.875 119002n 119
+ 120000n 119 120000.25n 119.125 120000.50n 119.25 120000.75n 119.375 120001n 119.5 120001.25n 119.625 120001.50n 119.75 120001.75n 119.875
+ 120002n 120 121000n 120 121000.25n 120.125 121000.50n 120.25 121000.75n 120.375 121001n 120.5 121001.25n 120.625 121001.50n 120.75
+ 121001.75n 120.875 121002n 121 122000n 121 122000.25n 121.125 122000.50n 121.25 122000.75n 121.375 122001n 121.5 122001.25n 121.625
+ 122001.50n 121.75 122001.75n 121.875 122002n 122 123000n 122 123000.25n 122.125 123000.50n 122.25 123000.75n 122.375 123001n 122.5
+ 123001.25n 122.625 123001.50n 122.75 123001.75n 122.875 123002n 123 124000n 123 124000.25n 123.125 124000.50n 123.25 124000.75n 123.375
+ 124001n 123.5 124001.25n 123.625 124001.50n 123.75 124001.75n 123.875 124002n 124 125000n 124 125000.25n 124.125 125000.50n 124.25
+ 125000.75n 124.375 125001n 124.5 125001.25n 124.625 125001.50n 124.75 125001.75n 124.875 125002n 125 126000n 125 126000.25n 125.125
+ 126000.50n 125.25 126000.75n 125.375 126001n 125.5 126001.25n 125.625 126001.50n 125.75 126001.75n 125.875 126002n 126 127000n 126
+ 127000.25n 126.125 127000.50n 126.25 127000.75n 126.375 127001n 126.5 127001.25n 126.625 127001.50n 126.75 127001.75n 126.875 127002n 127
+ 128000n 127 128000.25n 127.125 128000.50n 127.25 128000.75n 127.375 128001n 127.5 128001.25n 127.625 128001.50n 127.75 128001.75n 127.875
+ 128002n 128 129000n 128 129000.25n 128.125 129000.50n 128.25 129000.75n 128.375 129001n 128.5 129001.25n 128.625 129001.50n 128.75
+ 129001.75n 128.875 129002n 129 130000n 129 130000.25n 129.125 130000.50n 129.25 130000.75n 129.375 130001n 129.5 130001.25n 129.625
+ 130001.50n 129.75 130001.75n 129.875 130002n 130 131000n 130 131000.25n 130.125 131000.50n 130.25 131000.75n 130.375 131001n 130.5
+ 131001.25n 130.625 131001.50n 130.75 131001.75n 130.875 131002n 131 132000n 131 132000.25n 131.125 132000.50n 131.25 132000.75n 131.375
+ 132001n 131.5 132001.25n 131.625 132001.50n 131.75 132001.75n 131.875 132002n 132 133000n 132 133000.25n 132.125 133000.50n 132.25
+ 133000.75n 132.375 133001n 132.5 133001.25n 132.625 133001.50n 132.75 133001.75n 132.875 133002n 133 134000n 133 134000.25n 133.125
+ 134000.50n 133.25 134000.75n 133.375 134001n 133.5 134001.25n 133.625 134001.50n 133.75 134001.75n 133.875 134002n 134 135000n 134
+ 135000.25n 134.125 135000.50n 134.25 135000.75n 134.375 135001n 134.5 135001.25n 134.625 135001.50n 134.75 135001.75n 134.875 135002n 135
+ 136000n 135 136000.25n 135.125 136000.50n 135.25 136000.75n 135.375 136001n 135.5 136001.25n 135.625 136001.50n 135.75 136001.75n 135.875
+ 136002n 136 137000n 136 137000.25n 136.125 137000.50n 136.25 137000.75n 136.375 137001n 136.5 137001.25n 136.625 137001.50n 136.75
+ 137001.75n 136.875 137002n 137 138000n 137 138000.25n 137.125 138000.50n 137.25 138000.75n 137.375 138001n 137.5 138001.25n 137.625
+ 138001.50n 137.75 138001.75n 137.875 138002n 138 139000n 138 139000.25n 138.125 139000.50n 138.25 139000.75n 138.375 139001n 138.5
+ 139001.25n 138.625 139001.50n 138.75 139001.75n 138.875 139002n 139 140000n 139 140000.25n 139.125 140000.50n 139.25 140000.75n 139.375
+ 140001n 139.5 140001.25n 139.625 140001.50n 139.75 140001.75n 139.875 140002n 140 141000n 140 141000.25n 140.125 141000.50n 140.25
+ 141000.75n 140.375 141001n 140.5 141001.25n 140.625 141001.50n 140.75 141001.75n 140.875 141002n 141 142000n 141 142000.25n 141.125
+ 142000.50n 141.25 142000.75n 141.375 142001n 141.5 142001.25n 141.625 142001.50n 141.75 142001.75n 141.875 142002n 142 143000n 142
+ 143000.25n 142.125 143000.50n 142.25 143000.75n 142.375 143001n 142.5 143001.25n 142.625 143001.50n 142.75 143001.75n 142.875 143002n 143
+ 144000n 143 144000.25n 143.125 144000.50n 143.25 144000.75n 143.375 144001n 143.5 144001.25n 143.625 144001.50n 143.75 144001.75n 143.875
+ 144002n 144 145000n 144 145000.25n 144.125 145000.50n 144.25 145000.75n 144.375 145001n 144.5 145001.25n 144.625 145001.50n 144.75
+ 145001.75n 144.875 145002n 145 146000n 145 146000.25n 145.125 146000.50n 145.25 146000.75n 145.375 146001n 145.5 146001.25n 145.625
+ 146001.50n 145.75 146001.75n 145.875 146002n 146 147000n 146 147000.25n 146.125 147000.50n 146.25 147000.75n 146.375 147001n 146.5
+ 147001.25n 146.625 147001.50n 146.75 147001.75n 146.875 147002n 147 148000n 147 148000.25n 147.125 148000.50n 147.25 148000.75n 147.375
+ 148001n 147.5 148001.25n 147.625 148001.50n 147.75 148001.75n 147.875 148002n 148 149000n 148 149000.25n 148.125 149000.50n 148.25
+ 149000.75n 148.375 149001n 148.5 149001.25n 148.625 149001.50n 148.75 149001.75n 148.875 149002n 149 150000n 149 150000.25n 149.125
+ 150000.50n 149.25 150000.75n 149.375 150001n 149.5 150001.25n 149.625 150001.50n 149.75 150001.75n 149.875 150002n 150 151000n 150
+ 151000.25n 150.125 151000.50n 150.25 151000.75n 150.375 151001n 150.5 151001.25n 150.625 151001.50n 150.75 151001.75n 150.875 151002n 151
+ 152000n 151 152000.25n 151.125 152000.50n 151.25 152000.75n 151.375 152001n 151.5 152001.25n 151.625 152001.50n 151.75 152001.75n 151.875
+ 152002n 152 153000n 152 153000.25n 152.125 153000.50n 152.25 153000.75n 152.375 153001n 152.5 153001.25n 152.625 153001.50n 152.75
+ 153001.75n 152.875 153002n 153 154000n 153 154000.25n 153.125 154000.50n 153.25 154000.75n 153.375 154001n 153.5 154001.25n 153.625
+ 154001.50n 153.75 154001.75n 153.875 154002n 154 155000n 154 155000.25n 154.125 155000.50n 154.25 155000.75n 154.375 155001n 154.5
+ 155001.25n 154.625 155001.50n 154.75 155001.75n 154.875 155002n 155 156000n 155 156000.25n 155.125 156000.50n 155.25 156000.75n 155.375
+ 156001n 155.5 156001.25n 155.625 156001.50n 155.75 156001.75n 155.875 156002n 156 157000n 156 157000.25n 156.125 157000.50n 156.25
+ 157000.75n 156.375 157001n 156.5 157001.25n 156.625 157001.50n 156.75 157001.75n 156.875 157002n 157 158000n 157 158000.25n 157.125
+ 158000.50n 157.25 158000.75n 157.375 158001n 157.5 158001.25n 157.625 158001.50n 157.75 158001.75n 157.875 158002n 158 159000n 158
+ 159000.25n 158.125 159000.50n 158.25 159000.75n 158.375 159001n 158.5 159001.25n 158.625 159001.50n 158.75 159001.75n 158.875 159002n 159
+ 160000n 159 160000.25n 159.125 160000.50n 159.25 160000.75n 159.375 160001n 159.5 160001.25n 159.625 160001.50n 159.75 160001.75n 159.875
+ 160002n 160 161000n 160 161000.25n 160.125 161000.50n 160.25 161000.75n 160.375 161001n 160.5 161001.25n 160.625 161001.50n 160.75
+ 161001.75n 160.875 161002n 161 162000n 161 162000.25n 161.125 162000.50n 161.25 162000.75n 161.375 162001n 161.5 162001.25n 161.625
+ 162001.50n 161.75 162001.75n 161.875 162002n 162 163000n 162 163000.25n 162.125 163000.50n 162.25 163000.75n 162.375 163001n 162.5
+ 163001.25n 162.625 163001.50n 162.75 163001.75n 162.875 163002n 163 164000n 163 164000.25n 163.125 164000.50n 163.25 164000.75n 163.375
+ 164001n 163.5 164001.25n 163.625 164001.50n 163.75 164001.75n 163.875 164002n 164 165000n 164 165000.25n 164.125 165000.50n 164.25
+ 165000.75n 164.375 165001n 164.5 165001.25n 164.625 165001.50n 164.75 165001.75n 164.875 165002n 165 166000n 165 166000.25n 165.125
+ 166000.50n 165.25 166000.75n 165.375 166001n 165.5 166001.25n 165.625 166001.50n 165.75 166001.75n 165.875 166002n 166 167000n 166
+ 167000.25n 166.125 167000.50n 166.25 167000.75n 166.375 167001n 166.5 167001.25n 166.625 167001.50n 166.75 167001.75n 166.875 167002n 167
+ 168000n 167 168000.25n 167.125 168000.50n 167.25 168000.75n 167.375 168001n 167.5 168001.25n 167.625 168001.50n 167.75 168001.75n 167.875
+ 168002n 168 169000n 168 169000.25n 168.125 169000.50n 168.25 169000.75n 168.375 169001n 168.5 169001.25n 168.625 169001.50n 168.75
+ 169001.75n 168.875 169002n 169 170000n 169 170000.25n 169.125 170000.50n 169.25 170000.75n 169.375 170001n 169.5 170001.25n 169.625
+ 170001.50n 169.75 170001.75n 169.875 170002n 170 171000n 170 171000.25n 170.125 171000.50n 170.25 171000.75n 170.375 171001n 170.5
+ 171001.25n 170.625 171001.50n 170.75 171001.75n 170.875 171002n 171 172000n 171 172000.25n 171.125 172000.50n 171.25 172000.75n 171.375
+ 172001n 171.5 172001.25n 171.625 172001.50n 171.75 172001.75n 171.875 172002n 172 173000n 172 173000.25n 172.125 173000.50n 172.25
+ 173000.75n 172.375 173001n 172.5 173001.25n 172.625 173001.50n 172.75 173001.75n 172.875 173002n 173 174000n 173 174000.25n 173.125
+ 174000.50n 173.25 174000.75n 173.375 174001n 173.5 174001.25n 173.625 174001.50n 173.75 174001.75n 173.875 174002n 174 175000n 174
+ 175000.25n 174.125 175000.50n 174.25 175000.75n 174.375 175001n 174.5 175001.25n 174.625 175001.50n 174.75 175001.75n 174.875 175002n 175
+ 176000n 175 176000.25n 175.125 176000.50n 175.25 176000.75n 175.375 176001n 175.5 176001.25n 175.625 176001.50n 175.75 176001.75n 175.875
+ 176002n 176 177000n 176 177000.25n 176.125 177000.50n 176.25 177000.75n 176.375 177001n 176.5 177001.25n 176.625 177001.50n 176.75
+ 177001.75n 176.875 177002n 177 178000n 177 178000.25n 177.125 178000.50n 177.25 178000.75n 177.375 178001n 177.5 178001.25n 177.625
+ 178001.50n 177.75 178001.75n 177.875 178002n 178 179000n 178 179000.25n 178.125 179000.50n 178.25 179000.75n 178.375 179001n 178.5
+ 179001.25n 178.625 179001.50n 178.75 179001.75n 178.875 179002n 179 180000n 179 180000.25n 179.125 180000.50n 179.25 180000.75n 179.375
+ 180001n 179.5 180001.25n 179.625 180001.50n 179.75 180001.75n 179.875 180002n 180 181000n 180 181000.25n 180.125 181000.50n 180.25
+ 181000.75n 180.375 181001n 180.5 181001.25n 180.625 181001.50n 180.75 181001.75n 180.875 181002n 181 182000n 181 182000.25n 181.125
+ 182000.50n 181.25 182000.75n 181.375 182001n 181.5 182001.25n 181.625 182001.50n 181.75 182001.75n 181.875 182002n 182 183000n 182
+ 183000.25n 182.125 183000.50n 182.25 183000.75n 182.375 183001n 182.5 183001.25n 182.625 183001.50n 182.75 183001.75n 182.875 183002n 183
+ 184000n 183 184000.25n 183.125 184000.50n 183.25 184000.75n 183.375 184001n 183.5 184001.25n 183.625 184001.50n 183.75 184001.75n 183.875
+ 184002n 184 185000n 184 185000.25n 184.125 185000.50n 184.25 185000.75n 184.375 185001n 184.5 185001.25n 184.625 185001.50n 184.75
+ 185001.75n 184.875 185002n 185 186000n 185 186000.25n 185.125 186000.50n 185.25 186000.75n 185.375 186001n 185.5 186001.25n 185.625
+ 186001.50n 185.75 186001.75n 185.875 186002n 186 187000n 186 187000.25n 186.125 187000.50n 186.25 187000.75n 186.375 187001n 186.5
+ 187001.25n 186.625 187001.50n 186.75 187001.75n 186.875 187002n 187 188000n 187 188000.25n 187.125 188000.50n 187.25 188000.75n 187.375
+ 188001n 187.5 188001.25n 187.625 188001.50n 187.75 188001.75n 187.875 188002n 188 189000n 188 189000.25n 188.125 189000.50n 188.25
+ 189000.75n 188.375 189001n 188.5 189001.25n 188.625 189001.50n 188.75 189001.75n 188.875 189002n 189 190000n 189 190000.25n 189.125
+ 190000.50n 189.25 190000.75n 189.375 190001n 189.5 190001.25n 189.625 190001.50n 189.75 190001.75n 189.875 190002n 190 191000n 190
+ 191000.25n 190.125 191000.50n 190.25 191000.75n 190.375 191001n 190.5 191001.25n 190.625 191001.50n 190.75 191001.75n 190.875 191002n 191
+ 192000n 191 192000.25n 191.125 192000.50n 191.25 192000.75n 191.375 192001n 191.5 192001.25n 191.625 192001.50n 191.75 192001.75n 191.875
+ 192002n 192 193000n 192 193000.25n 192.125 193000.50n 192.25 193000.75n 192.375 193001n 192.5 193001.25n 192.625 193001.50n 192.75
+ 193001.75n 192.875 193002n 193 194000n 193 194000.25n 193.125 194000.50n 193.25 194000.75n 193.375 194001n 193.5 194001.25n 193.625
+ 194001.50n 193.75 194001.75n 193.875 194002n 194 195000n 194 195000.25n 194.125 195000.50n 194.25 195000.75n 194.375 195001n 194.5
+ 195001.25n 194.625 195001.50n 194.75 195001.75n 194.875 195002n 195 196000n 195 196000.25n 195.125 196000.50n 195.25 196000.75n 195.375
+ 196001n 195.5 196001.25n 195.625 196001.50n 195.75 196001.75n 195.875 196002n 196 197000n 196 197000.25n 196.125 197000.50n 196.25
+ 197000.75n 196.375 197001n 196.5 197001.25n 196.625 197001.50n 196.75 197001.75n 196.875 197002n 197 198000n 197 198000.25n 197.125
+ 198000.50n 197.25 198000.75n 197.375 198001n 197.5 198001.25n 197.625 198001.50n 197.75 198001.75n 197.875 198002n 198 199000n 198
+ 199000.25n 198.125 199000.50n 198.25 199000.75n 198.375 199001n 198.5 199001.25n 198.625 199001.50n 198.75 199001.75n 198.875 199002n 199
+ 200000n 199 200000.25n 199.125 200000.50n 199.25 200000.75n 199.375 200001n 199.5 200001.25n 199.625 200001.50n 199.75 200001.75n 199.875
+ 200002n 200 201000n 200 201000.25n 200.125 201000.50n 200.25 201000.75n 200.375 201001n 200.5 201001.25n 200.625 201001.50n 200.75
+ 201001.75n 200.875 201002n 201 202000n 201 202000.25n 201.125 202000.50n 201.25 202000.75n 201.375 202001n 201.5 202001.25n 201.625
+ 202001.50n 201.75 202001.75n 201.875 202002n 202 203000n 202 203000.25n 202.125 203000.50n 202.25 203000.75n 202.375 203001n 202.5
+ 203001.25n 202.625 203001.50n 202.75 203001.75n 202.875 203002n 203 204000n 203 204000.25n 203.125 204000.50n 203.25 204000.75n 203.375
+ 204001n 203.5 204001.25n 203.625 204001.50n 203.75 204001.75n 203.875 204002n 204 205000n 204 205000.25n 204.125 205000.50n 204.25
+ 205000.75n 204.375 205001n 204.5 205001.25n 204.625 205001.50n 204.75 205001.75n 204.875 205002n 205 206000n 205 206000.25n 205.125
+ 206000.50n 205.25 206000.75n 205.375 206001n 205.5 206001.25n 205.625 206001.50n 205.75 206001.75n 205.875 206002n 206 207000n 206
+ 207000.25n 206.125 207000.50n 206.25 207000.75n 206.375 207001n 206.5 207001.25n 206.625 207001.50n 206.75 207001.75n 206.875 207002n 207
+ 208000n 207 208000.25n 207.125 208000.50n 207.25 208000.75n 207.375 208001n 207.5 208001.25n 207.625 208001.50n 207.75 208001.75n 207.875
+ 208002n 208 209000n 208 209000.25n 208.125 209000.50n 208.25 209000.75n 208.375 209001n 208.5 209001.25n 208.625 209001.50n 208.75
+ 209001.75n 208.875 209002n 209 210000n 209 210000.25n 209.125 210000.50n 209.25 210000.75n 209.375 210001n 209.5 210001.25n 209.625
+ 210001.50n 209.75 210001.75n 209.875 210002n 210 211000n 210 211000.25n 210.125 211000.50n 210.25 211000.75n 210.375 211001n 210.5
+ 211001.25n 210.625 211001.50n 210.75 211001.75n 210.875 211002n 211 212000n 211 212000.25n 211.125 212000.50n 211.25 212000.75n 211.375
+ 212001n 211.5 212001.25n 211.625 212001.50n 211.75 212001.75n 211.875 212002n 212 213000n 212 213000.25n 212.125 213000.50n 212.25
+ 213000.75n 212.375 213001n 212.5 213001.25n 212.625 213001.50n 212.75 213001.75n 212.875 213002n 213 214000n 213 214000.25n 213.125
+ 214000.50n 213.25 214000.75n 213.375 214001n 213.5 214001.25n 213.625 214001.50n 213.75 214001.75n 213.875 214002n 214 215000n 214
+ 215000.25n 214.125 215000.50n 214.25 215000.75n 214.375 215001n 214.5 215001.25n 214.625 215001.50n 214.75 215001.75n 214.875 215002n 215
+ 216000n 215 216000.25n 215.125 216000.50n 215.25 216000.75n 215.375 216001n 215.5 216001.25n 215.625 216001.50n 215.75 216001.75n 215.875
+ 216002n 216 217000n 216 217000.25n 216.125 217000.50n 216.25 217000.75n 216.375 217001n 216.5 217001.25n 216.625 217001.50n 216.75
+ 217001.75n 216.875 217002n 217 218000n 217 218000.25n 217.125 218000.50n 217.25 218000.75n 217.375 218001n 217.5 218001.25n 217.625
+ 218001.50n 217.75 218001.75n 217.875 218002n 218 219000n 218 219000.25n 218.125 219000.50n 218.25 219000.75n 218.375 219001n 218.5
+ 219001.25n 218.625 219001.50n 218.75 219001.75n 218.875 219002n 219 220000n 219 220000.25n 219.125 220000.50n 219.25 220000.75n 219.375
+ 220001n 219.5 220001.25n 219.625 220001.50n 219.75 220001.75n 219.875 220002n 220 221000n 220 221000.25n 220.125 221000.50n 220.25
+ 221000.75n 220.375 221001n 220.5 221001.25n 220.625 221001.50n 220.75 221001.75n 220.875 221002n 221 222000n 221 222000.25n 221.125
+ 222000.50n 221.25 222000.75n 221.375 222001n 221.5 222001.25n 221.625 222001.50n 221.75 222001.75n 221.875 222002n 222 223000n 222
+ 223000.25n 222.125 223000.50n 222.25 223000.75n 222.375 223001n 222.5 223001.25n 222.625 223001.50n 222.75 223001.75n 222.875 223002n 223
+ 224000n 223 224000.25n 223.125 224000.50n 223.25 224000.75n 223.375 224001n 223.5 224001.25n 223.625 224001.50n 223.75 224001.75n 223.875
+ 224002n 224 225000n 224 225000.25n 224.125 225000.50n 224.25 225000.75n 224.375 225001n 224.5 225001.25n 224.625 225001.50n 224.75
+ 225001.75n 224.875 225002n 225 226000n 225 226000.25n 225.125 226000.50n 225.25 226000.75n 225.375 226001n 225.5 226001.25n 225.625
+ 226001.50n 225.75 226001.75n 225.875 226002n 226 227000n 226 227000.25n 226.125 227000.50n 226.25 227000.75n 226.375 227001n 226.5
+ 227001.25n 226.625 227001.50n 226.75 227001.75n 226.875 227002n 227 228000n 227 228000.25n 227.125 228000.50n 227.25 228000.75n 227.375
+ 228001n 227.5 228001.25n 227.625 228001.50n 227.75 228001.75n 227.875 228002n 228 229000n 228 229000.25n 228.125 229000.50n 228.25
+ 229000.75n 228.375 229001n 228.5 229001.25n 228.625 229001.50n 228.75 229001.75n 228.875 229002n 229 230000n 229 230000.25n 229.125
+ 230000.50n 229.25 230000.75n 229.375 230001n 229.5 230001.25n 229.625 230001.50n 229.75 230001.75n 229.875 230002n 230 231000n 230
+ 231000.25n 230.125 231000.50n 230.25 231000.75n 230.375 231001n 230.5 231001.25n 230.625 231001.50n 230.75 231001.75n 230.875 231002n 231
+ 232000n 231 232000.25n 231.125 232000.50n 231.25 232000.75n 231.375 232001n 231.5 232001.25n 231.625 232001.50n 231.75 232001.75n 231.875
+ 232002n 232 233000n 232 233000.25n 232.125 233000.50n 232.25 233000.75n 232.375 233001n 232.5 233001.25n 232.625 233001.50n 232.75
+ 233001.75n 232.875 233002n 233 234000n 233 234000.25n 233.125 234000.50n 233.25 234000.75n 233.375 234001n 233.5 234001.25n 233.625
+ 234001.50n 233.75 234001.75n 233.875 234002n 234 235000n 234 235000.25n 234.125 235000.50n 234.25 235000.75n 234.375 235001n 234.5
+ 235001.25n 234.625 235001.50n 234.75 235001.75n 234.875 235002n 235 236000n 235 236000.25n 235.125 236000.50n 235.25 236000.75n 235.375
+ 236001n 235.5 236001.25n 235.625 236001.50n 235.75 236001.75n 235.875 236002n 236 237000n 236 237000.25n 236.125 237000.50n 236.25
+ 237000.75n 236.375 237001n 236.5 237001.25n 236.625 237001.50n 236.75 237001.75n 236.875 237002n 237 238000n 237 238000.25n 237.125
+ 238000.50n 237.25 238000.75n 237.375 238001n 237.5 238001.25n 237.625 238001.50n 237.75 238001.75n 237.875 238002n 238 239000n 238
+ 239000.25n 238.125 239000.50n 238.25 239000.75n 238.375 239001n 238.5 239001.25n 238.625 239001.50n 238.75 239001.75n 238.875 239002n 239
+ 240000n 239 240000.25n 239.125 240000.50n 239.25 240000.75n 239.375 240001n 239.5 240001.25n 239.625 240001.50n 239.75 240001.75n 239.875
+ 240002n 240 241000n 240 241000.25n 240.125 241000.50n 240.25 241000.75n 240.375 241001n 240.5 241001.25n 240.625 241001.50n 240.75
+ 241001.75n 240.875 241002n 241 242000n 241 242000.25n 241.125 242000.50n 241.25 242000.75n 241.375 242001n 241.5 242001.25n 241.625
+ 242001.50n 241.75 242001.75n 241.875 242002n 242 243000n 242 243000.25n 242.125 243000.50n 242.25 243000.75n 242.375 243001n 242.5
+ 243001.25n 242.625 243001.50n 242.75 243001.75n 242.875 243002n 243 244000n 243 244000.25n 243.125 244000.50n 243.25 244000.75n 243.375
+ 244001n 243.5 244001.25n 243.625 244001.50n 243.75 244001.75n 243.875 244002n 244 245000n 244 245000.25n 244.125 245000.50n 244.25
+ 245000.75n 244.375 245001n 244.5 245001.25n 244.625 245001.50n 244.75 245001.75n 244.875 245002n 245 246000n 245 246000.25n 245.125
+ 246000.50n 245.25 246000.75n 245.375 246001n 245.5 246001.25n 245.625 246001.50n 245.75 246001.75n 245.875 246002n 246 247000n 246
+ 247000.25n 246.125 247000.50n 246.25 247000.75n 246.375 247001n 246.5 247001.25n 246.625 247001.50n 246.75 247001.75n 246.875 247002n 247
+ 248000n 247 248000.25n 247.125 248000.50n 247.25 248000.75n 247.375 248001n 247.5 248001.25n 247.625 248001.50n 247.75 248001.75n 247.875
+ 248002n 248 249000n 248 249000.25n 248.125 249000.50n 248.25 249000.75n 248.375 249001n 248.5 249001.25n 248.625 249001.50n 248.75
+ 249001.75n 248.875 249002n 249 250000n 249 250000.25n 249.125 250000.50n 249.25 250000.75n 249.375 250001n 249.5 250001.25n 249.625
+ 250001.50n 249.75 250001.75n 249.875 250002n 250 251000n 250 251000.25n 250.125 251000.50n 250.25 251000.75n 250.375 251001n 250.5
+ 251001.25n 250.625 251001.50n 250.75 251001.75n 250.875 251002n 251 252000n 251 252000.25n 251.125 252000.50n 251.25 252000.75n 251.375
+ 252001n 251.5 252001.25n 251.625 252001.50n 251.75 252001.75n 251.875 252002n 252 253000n 252 253000.25n 252.125 253000.50n 252.25
+ 253000.75n 252.375 253001n 252.5 253001.25n 252.625 253001.50n 252.75 253001.75n 252.875 253002n 253 254000n 253 254000.25n 253.125
+ 254000.50n 253.25 254000.75n 253.375 254001n 253.5 254001.25n 253.625 254001.50n 253.75 254001.75n 253.875 254002n 254 255000n 254
+ 255000.25n 254.125 255000.50n 254.25 255000.75n 254.375 255001n 254.5 255001.25n 254.625 255001.50n 254.75 255001.75n 254.875 255002n 255)
vgroup GROUP 0 0

.func msb(s) {floor((s+0.5)/32)}
.func low(s) {s - 32*msb(s)}
.func walk(s) {low(s) + (msb(s) - 2*floor(msb(s)/2))*(31 - 2*low(s))}
.func bit(x,n) {floor((x+0.5)/pow(2,n)) - 2*floor((x+0.5)/pow(2,n+1))}
.func gray(s,n) {abs(bit(walk(s),n) - bit(walk(s),n+1))}
.func alone(g,k) {abs(g - k - 1) < 0.5}

* the line that differs follows the ramp from the held step to the next
.func held(s) {floor(s + 1e-6)}
.func ramp(s) {max(s - held(s), 0)}
.func therm(s,k) {(msb(held(s)) > k) + ((msb(held(s) + 1) > k) - (msb(held(s)) > k))*ramp(s)}
.func binary(s,n) {gray(held(s),n) + (gray(held(s) + 1,n) - gray(held(s),n))*ramp(s)}

bt0 ST0 0 v = (v(GROUP) < 0.5 ? therm(v(STEP),0) : alone(v(GROUP),0))*dvdd
bt1 ST1 0 v = (v(GROUP) < 0.5 ? therm(v(STEP),1) : alone(v(GROUP),1))*dvdd
bt2 ST2 0 v = (v(GROUP) < 0.5 ? therm(v(STEP),2) : alone(v(GROUP),2))*dvdd
bt3 ST3 0 v = (v(GROUP) < 0.5 ? therm(v(STEP),3) : alone(v(GROUP),3))*dvdd
bt4 ST4 0 v = (v(GROUP) < 0.5 ? therm(v(STEP),4) : alone(v(GROUP),4))*dvdd
bt5 ST5 0 v = (v(GROUP) < 0.5 ? therm(v(STEP),5) : alone(v(GROUP),5))*dvdd
bt6 ST6 0 v = (v(GROUP) < 0.5 ? therm(v(STEP),6) : alone(v(GROUP),6))*dvdd
bb0 ST7 0 v = (v(GROUP) < 0.5 ? binary(v(STEP),0) : alone(v(GROUP),7))*dvdd
bb1 ST8 0 v = (v(GROUP) < 0.5 ? binary(v(STEP),1) : alone(v(GROUP),8))*dvdd
bb2 ST9 0 v = (v(GROUP) < 0.5 ? binary(v(STEP),2) : alone(v(GROUP),9))*dvdd
bb3 ST10 0 v = (v(GROUP) < 0.5 ? binary(v(STEP),3) : alone(v(GROUP),10))*dvdd
bb4 ST11 0 v = (v(GROUP) < 0.5 ? binary(v(STEP),4) : alone(v(GROUP),11))*dvdd
bcode CODE 0 v = (32*(v(ST0) + v(ST1) + v(ST2) + v(ST3) + v(ST4) + v(ST5) + v(ST6)) + v(ST7) + 2*v(ST8) + 4*v(ST9) + 8*v(ST10) + 16*v(ST11))/dvdd

* lines at DVDD through 1 kohm into 10 fF of wire
* Without the wire's capacitance the 1 kohm and the shifter's gate leave a
* node of picoseconds, and at ss, sample 2 the step control hunted it down
* to 1e-18 s at the carry into code 224.
rs0 ST0 SEL0 1k
rs1 ST1 SEL1 1k
rs2 ST2 SEL2 1k
rs3 ST3 SEL3 1k
rs4 ST4 SEL4 1k
rs5 ST5 SEL5 1k
rs6 ST6 SEL6 1k
rs7 ST7 SEL7 1k
rs8 ST8 SEL8 1k
rs9 ST9 SEL9 1k
rs10 ST10 SEL10 1k
rs11 ST11 SEL11 1k
cs0 SEL0 0 10f
cs1 SEL1 0 10f
cs2 SEL2 0 10f
cs3 SEL3 0 10f
cs4 SEL4 0 10f
cs5 SEL5 0 10f
cs6 SEL6 0 10f
cs7 SEL7 0 10f
cs8 SEL8 0 10f
cs9 SEL9 0 10f
cs10 SEL10 0 10f
cs11 SEL11 0 10f
