* Switch lines of the linearity and model benches. Every step of STEP flips
* exactly one line: the five binary lines follow a reflected Gray code inside
* each group of 32, and the thermometer advances by one line between groups.
* CODE carries the code that the lines spell. GROUP at k+1 switches group k
* alone.

* steps 0 to 255, each held 1 us after a 2 ns ramp
* Every vertex of the ramp is a breakpoint that restarts the time step small.
* Vertices at half and three quarters of the edge keep each step of a flip
* short enough for Newton: with the ramp's ends alone a flip at ff failed, and
* with one vertex at the middle one at ss. Each vertex costs about four time
* points (doc/failures/linearity_sweep.rst).
* written by: python3 benches/stimulus.py --staircase 256 1000 2 0.5,0.75
vstep STEP 0 dc 0 pwl(0 0 1000n 0 1001n 0.5 1001.50n 0.75 1002n 1 2000n 1 2001n 1.5 2001.50n 1.75
+ 2002n 2 3000n 2 3001n 2.5 3001.50n 2.75 3002n 3 4000n 3 4001n 3.5 4001.50n 3.75
+ 4002n 4 5000n 4 5001n 4.5 5001.50n 4.75 5002n 5 6000n 5 6001n 5.5 6001.50n 5.75
+ 6002n 6 7000n 6 7001n 6.5 7001.50n 6.75 7002n 7 8000n 7 8001n 7.5 8001.50n 7.75
+ 8002n 8 9000n 8 9001n 8.5 9001.50n 8.75 9002n 9 10000n 9 10001n 9.5 10001.50n 9.75
+ 10002n 10 11000n 10 11001n 10.5 11001.50n 10.75 11002n 11 12000n 11 12001n 11.5 12001.50n 11.75
+ 12002n 12 13000n 12 13001n 12.5 13001.50n 12.75 13002n 13 14000n 13 14001n 13.5 14001.50n 13.75
+ 14002n 14 15000n 14 15001n 14.5 15001.50n 14.75 15002n 15 16000n 15 16001n 15.5 16001.50n 15.75
+ 16002n 16 17000n 16 17001n 16.5 17001.50n 16.75 17002n 17 18000n 17 18001n 17.5 18001.50n 17.75
+ 18002n 18 19000n 18 19001n 18.5 19001.50n 18.75 19002n 19 20000n 19 20001n 19.5 20001.50n 19.75
+ 20002n 20 21000n 20 21001n 20.5 21001.50n 20.75 21002n 21 22000n 21 22001n 21.5 22001.50n 21.75
+ 22002n 22 23000n 22 23001n 22.5 23001.50n 22.75 23002n 23 24000n 23 24001n 23.5 24001.50n 23.75
+ 24002n 24 25000n 24 25001n 24.5 25001.50n 24.75 25002n 25 26000n 25 26001n 25.5 26001.50n 25.75
+ 26002n 26 27000n 26 27001n 26.5 27001.50n 26.75 27002n 27 28000n 27 28001n 27.5 28001.50n 27.75
+ 28002n 28 29000n 28 29001n 28.5 29001.50n 28.75 29002n 29 30000n 29 30001n 29.5 30001.50n 29.75
+ 30002n 30 31000n 30 31001n 30.5 31001.50n 30.75 31002n 31 32000n 31 32001n 31.5 32001.50n 31.75
+ 32002n 32 33000n 32 33001n 32.5 33001.50n 32.75 33002n 33 34000n 33 34001n 33.5 34001.50n 33.75
+ 34002n 34 35000n 34 35001n 34.5 35001.50n 34.75 35002n 35 36000n 35 36001n 35.5 36001.50n 35.75
+ 36002n 36 37000n 36 37001n 36.5 37001.50n 36.75 37002n 37 38000n 37 38001n 37.5 38001.50n 37.75
+ 38002n 38 39000n 38 39001n 38.5 39001.50n 38.75 39002n 39 40000n 39 40001n 39.5 40001.50n 39.75
+ 40002n 40 41000n 40 41001n 40.5 41001.50n 40.75 41002n 41 42000n 41 42001n 41.5 42001.50n 41.75
+ 42002n 42 43000n 42 43001n 42.5 43001.50n 42.75 43002n 43 44000n 43 44001n 43.5 44001.50n 43.75
+ 44002n 44 45000n 44 45001n 44.5 45001.50n 44.75 45002n 45 46000n 45 46001n 45.5 46001.50n 45.75
+ 46002n 46 47000n 46 47001n 46.5 47001.50n 46.75 47002n 47 48000n 47 48001n 47.5 48001.50n 47.75
+ 48002n 48 49000n 48 49001n 48.5 49001.50n 48.75 49002n 49 50000n 49 50001n 49.5 50001.50n 49.75
+ 50002n 50 51000n 50 51001n 50.5 51001.50n 50.75 51002n 51 52000n 51 52001n 51.5 52001.50n 51.75
+ 52002n 52 53000n 52 53001n 52.5 53001.50n 52.75 53002n 53 54000n 53 54001n 53.5 54001.50n 53.75
+ 54002n 54 55000n 54 55001n 54.5 55001.50n 54.75 55002n 55 56000n 55 56001n 55.5 56001.50n 55.75
+ 56002n 56 57000n 56 57001n 56.5 57001.50n 56.75 57002n 57 58000n 57 58001n 57.5 58001.50n 57.75
+ 58002n 58 59000n 58 59001n 58.5 59001.50n 58.75 59002n 59 60000n 59 60001n 59.5 60001.50n 59.75
+ 60002n 60 61000n 60 61001n 60.5 61001.50n 60.75 61002n 61 62000n 61 62001n 61.5 62001.50n 61.75
+ 62002n 62 63000n 62 63001n 62.5 63001.50n 62.75 63002n 63 64000n 63 64001n 63.5 64001.50n 63.75
+ 64002n 64 65000n 64 65001n 64.5 65001.50n 64.75 65002n 65 66000n 65 66001n 65.5 66001.50n 65.75
+ 66002n 66 67000n 66 67001n 66.5 67001.50n 66.75 67002n 67 68000n 67 68001n 67.5 68001.50n 67.75
+ 68002n 68 69000n 68 69001n 68.5 69001.50n 68.75 69002n 69 70000n 69 70001n 69.5 70001.50n 69.75
+ 70002n 70 71000n 70 71001n 70.5 71001.50n 70.75 71002n 71 72000n 71 72001n 71.5 72001.50n 71.75
+ 72002n 72 73000n 72 73001n 72.5 73001.50n 72.75 73002n 73 74000n 73 74001n 73.5 74001.50n 73.75
+ 74002n 74 75000n 74 75001n 74.5 75001.50n 74.75 75002n 75 76000n 75 76001n 75.5 76001.50n 75.75
+ 76002n 76 77000n 76 77001n 76.5 77001.50n 76.75 77002n 77 78000n 77 78001n 77.5 78001.50n 77.75
+ 78002n 78 79000n 78 79001n 78.5 79001.50n 78.75 79002n 79 80000n 79 80001n 79.5 80001.50n 79.75
+ 80002n 80 81000n 80 81001n 80.5 81001.50n 80.75 81002n 81 82000n 81 82001n 81.5 82001.50n 81.75
+ 82002n 82 83000n 82 83001n 82.5 83001.50n 82.75 83002n 83 84000n 83 84001n 83.5 84001.50n 83.75
+ 84002n 84 85000n 84 85001n 84.5 85001.50n 84.75 85002n 85 86000n 85 86001n 85.5 86001.50n 85.75
+ 86002n 86 87000n 86 87001n 86.5 87001.50n 86.75 87002n 87 88000n 87 88001n 87.5 88001.50n 87.75
+ 88002n 88 89000n 88 89001n 88.5 89001.50n 88.75 89002n 89 90000n 89 90001n 89.5 90001.50n 89.75
+ 90002n 90 91000n 90 91001n 90.5 91001.50n 90.75 91002n 91 92000n 91 92001n 91.5 92001.50n 91.75
+ 92002n 92 93000n 92 93001n 92.5 93001.50n 92.75 93002n 93 94000n 93 94001n 93.5 94001.50n 93.75
+ 94002n 94 95000n 94 95001n 94.5 95001.50n 94.75 95002n 95 96000n 95 96001n 95.5 96001.50n 95.75
+ 96002n 96 97000n 96 97001n 96.5 97001.50n 96.75 97002n 97 98000n 97 98001n 97.5 98001.50n 97.75
+ 98002n 98 99000n 98 99001n 98.5 99001.50n 98.75 99002n 99 100000n 99 100001n 99.5 100001.50n 99.75
+ 100002n 100 101000n 100 101001n 100.5 101001.50n 100.75 101002n 101 102000n 101 102001n 101.5 102001.50n 101.75
+ 102002n 102 103000n 102 103001n 102.5 103001.50n 102.75 103002n 103 104000n 103 104001n 103.5 104001.50n 103.75
+ 104002n 104 105000n 104 105001n 104.5 105001.50n 104.75 105002n 105 106000n 105 106001n 105.5 106001.50n 105.75
+ 106002n 106 107000n 106 107001n 106.5 107001.50n 106.75 107002n 107 108000n 107 108001n 107.5 108001.50n 107.75
+ 108002n 108 109000n 108 109001n 108.5 109001.50n 108.75 109002n 109 110000n 109 110001n 109.5 110001.50n 109.75
+ 110002n 110 111000n 110 111001n 110.5 111001.50n 110.75 111002n 111 112000n 111 112001n 111.5 112001.50n 111.75
+ 112002n 112 113000n 112 113001n 112.5 113001.50n 112.75 113002n 113 114000n 113 114001n 113.5 114001.50n 113.75
+ 114002n 114 115000n 114 115001n 114.5 115001.50n 114.75 115002n 115 116000n 115 116001n 115.5 116001.50n 115.75
+ 116002n 116 117000n 116 117001n 116.5 117001.50n 116.75 117002n 117 118000n 117 118001n 117.5 118001.50n 117.75
+ 118002n 118 119000n 118 119001n 118.5 119001.50n 118.75 119002n 119 120000n 119 120001n 119.5 120001.50n 119.75
+ 120002n 120 121000n 120 121001n 120.5 121001.50n 120.75 121002n 121 122000n 121 122001n 121.5 122001.50n 121.75
+ 122002n 122 123000n 122 123001n 122.5 123001.50n 122.75 123002n 123 124000n 123 124001n 123.5 124001.50n 123.75
+ 124002n 124 125000n 124 125001n 124.5 125001.50n 124.75 125002n 125 126000n 125 126001n 125.5 126001.50n 125.75
+ 126002n 126 127000n 126 127001n 126.5 127001.50n 126.75 127002n 127 128000n 127 128001n 127.5 128001.50n 127.75
+ 128002n 128 129000n 128 129001n 128.5 129001.50n 128.75 129002n 129 130000n 129 130001n 129.5 130001.50n 129.75
+ 130002n 130 131000n 130 131001n 130.5 131001.50n 130.75 131002n 131 132000n 131 132001n 131.5 132001.50n 131.75
+ 132002n 132 133000n 132 133001n 132.5 133001.50n 132.75 133002n 133 134000n 133 134001n 133.5 134001.50n 133.75
+ 134002n 134 135000n 134 135001n 134.5 135001.50n 134.75 135002n 135 136000n 135 136001n 135.5 136001.50n 135.75
+ 136002n 136 137000n 136 137001n 136.5 137001.50n 136.75 137002n 137 138000n 137 138001n 137.5 138001.50n 137.75
+ 138002n 138 139000n 138 139001n 138.5 139001.50n 138.75 139002n 139 140000n 139 140001n 139.5 140001.50n 139.75
+ 140002n 140 141000n 140 141001n 140.5 141001.50n 140.75 141002n 141 142000n 141 142001n 141.5 142001.50n 141.75
+ 142002n 142 143000n 142 143001n 142.5 143001.50n 142.75 143002n 143 144000n 143 144001n 143.5 144001.50n 143.75
+ 144002n 144 145000n 144 145001n 144.5 145001.50n 144.75 145002n 145 146000n 145 146001n 145.5 146001.50n 145.75
+ 146002n 146 147000n 146 147001n 146.5 147001.50n 146.75 147002n 147 148000n 147 148001n 147.5 148001.50n 147.75
+ 148002n 148 149000n 148 149001n 148.5 149001.50n 148.75 149002n 149 150000n 149 150001n 149.5 150001.50n 149.75
+ 150002n 150 151000n 150 151001n 150.5 151001.50n 150.75 151002n 151 152000n 151 152001n 151.5 152001.50n 151.75
+ 152002n 152 153000n 152 153001n 152.5 153001.50n 152.75 153002n 153 154000n 153 154001n 153.5 154001.50n 153.75
+ 154002n 154 155000n 154 155001n 154.5 155001.50n 154.75 155002n 155 156000n 155 156001n 155.5 156001.50n 155.75
+ 156002n 156 157000n 156 157001n 156.5 157001.50n 156.75 157002n 157 158000n 157 158001n 157.5 158001.50n 157.75
+ 158002n 158 159000n 158 159001n 158.5 159001.50n 158.75 159002n 159 160000n 159 160001n 159.5 160001.50n 159.75
+ 160002n 160 161000n 160 161001n 160.5 161001.50n 160.75 161002n 161 162000n 161 162001n 161.5 162001.50n 161.75
+ 162002n 162 163000n 162 163001n 162.5 163001.50n 162.75 163002n 163 164000n 163 164001n 163.5 164001.50n 163.75
+ 164002n 164 165000n 164 165001n 164.5 165001.50n 164.75 165002n 165 166000n 165 166001n 165.5 166001.50n 165.75
+ 166002n 166 167000n 166 167001n 166.5 167001.50n 166.75 167002n 167 168000n 167 168001n 167.5 168001.50n 167.75
+ 168002n 168 169000n 168 169001n 168.5 169001.50n 168.75 169002n 169 170000n 169 170001n 169.5 170001.50n 169.75
+ 170002n 170 171000n 170 171001n 170.5 171001.50n 170.75 171002n 171 172000n 171 172001n 171.5 172001.50n 171.75
+ 172002n 172 173000n 172 173001n 172.5 173001.50n 172.75 173002n 173 174000n 173 174001n 173.5 174001.50n 173.75
+ 174002n 174 175000n 174 175001n 174.5 175001.50n 174.75 175002n 175 176000n 175 176001n 175.5 176001.50n 175.75
+ 176002n 176 177000n 176 177001n 176.5 177001.50n 176.75 177002n 177 178000n 177 178001n 177.5 178001.50n 177.75
+ 178002n 178 179000n 178 179001n 178.5 179001.50n 178.75 179002n 179 180000n 179 180001n 179.5 180001.50n 179.75
+ 180002n 180 181000n 180 181001n 180.5 181001.50n 180.75 181002n 181 182000n 181 182001n 181.5 182001.50n 181.75
+ 182002n 182 183000n 182 183001n 182.5 183001.50n 182.75 183002n 183 184000n 183 184001n 183.5 184001.50n 183.75
+ 184002n 184 185000n 184 185001n 184.5 185001.50n 184.75 185002n 185 186000n 185 186001n 185.5 186001.50n 185.75
+ 186002n 186 187000n 186 187001n 186.5 187001.50n 186.75 187002n 187 188000n 187 188001n 187.5 188001.50n 187.75
+ 188002n 188 189000n 188 189001n 188.5 189001.50n 188.75 189002n 189 190000n 189 190001n 189.5 190001.50n 189.75
+ 190002n 190 191000n 190 191001n 190.5 191001.50n 190.75 191002n 191 192000n 191 192001n 191.5 192001.50n 191.75
+ 192002n 192 193000n 192 193001n 192.5 193001.50n 192.75 193002n 193 194000n 193 194001n 193.5 194001.50n 193.75
+ 194002n 194 195000n 194 195001n 194.5 195001.50n 194.75 195002n 195 196000n 195 196001n 195.5 196001.50n 195.75
+ 196002n 196 197000n 196 197001n 196.5 197001.50n 196.75 197002n 197 198000n 197 198001n 197.5 198001.50n 197.75
+ 198002n 198 199000n 198 199001n 198.5 199001.50n 198.75 199002n 199 200000n 199 200001n 199.5 200001.50n 199.75
+ 200002n 200 201000n 200 201001n 200.5 201001.50n 200.75 201002n 201 202000n 201 202001n 201.5 202001.50n 201.75
+ 202002n 202 203000n 202 203001n 202.5 203001.50n 202.75 203002n 203 204000n 203 204001n 203.5 204001.50n 203.75
+ 204002n 204 205000n 204 205001n 204.5 205001.50n 204.75 205002n 205 206000n 205 206001n 205.5 206001.50n 205.75
+ 206002n 206 207000n 206 207001n 206.5 207001.50n 206.75 207002n 207 208000n 207 208001n 207.5 208001.50n 207.75
+ 208002n 208 209000n 208 209001n 208.5 209001.50n 208.75 209002n 209 210000n 209 210001n 209.5 210001.50n 209.75
+ 210002n 210 211000n 210 211001n 210.5 211001.50n 210.75 211002n 211 212000n 211 212001n 211.5 212001.50n 211.75
+ 212002n 212 213000n 212 213001n 212.5 213001.50n 212.75 213002n 213 214000n 213 214001n 213.5 214001.50n 213.75
+ 214002n 214 215000n 214 215001n 214.5 215001.50n 214.75 215002n 215 216000n 215 216001n 215.5 216001.50n 215.75
+ 216002n 216 217000n 216 217001n 216.5 217001.50n 216.75 217002n 217 218000n 217 218001n 217.5 218001.50n 217.75
+ 218002n 218 219000n 218 219001n 218.5 219001.50n 218.75 219002n 219 220000n 219 220001n 219.5 220001.50n 219.75
+ 220002n 220 221000n 220 221001n 220.5 221001.50n 220.75 221002n 221 222000n 221 222001n 221.5 222001.50n 221.75
+ 222002n 222 223000n 222 223001n 222.5 223001.50n 222.75 223002n 223 224000n 223 224001n 223.5 224001.50n 223.75
+ 224002n 224 225000n 224 225001n 224.5 225001.50n 224.75 225002n 225 226000n 225 226001n 225.5 226001.50n 225.75
+ 226002n 226 227000n 226 227001n 226.5 227001.50n 226.75 227002n 227 228000n 227 228001n 227.5 228001.50n 227.75
+ 228002n 228 229000n 228 229001n 228.5 229001.50n 228.75 229002n 229 230000n 229 230001n 229.5 230001.50n 229.75
+ 230002n 230 231000n 230 231001n 230.5 231001.50n 230.75 231002n 231 232000n 231 232001n 231.5 232001.50n 231.75
+ 232002n 232 233000n 232 233001n 232.5 233001.50n 232.75 233002n 233 234000n 233 234001n 233.5 234001.50n 233.75
+ 234002n 234 235000n 234 235001n 234.5 235001.50n 234.75 235002n 235 236000n 235 236001n 235.5 236001.50n 235.75
+ 236002n 236 237000n 236 237001n 236.5 237001.50n 236.75 237002n 237 238000n 237 238001n 237.5 238001.50n 237.75
+ 238002n 238 239000n 238 239001n 238.5 239001.50n 238.75 239002n 239 240000n 239 240001n 239.5 240001.50n 239.75
+ 240002n 240 241000n 240 241001n 240.5 241001.50n 240.75 241002n 241 242000n 241 242001n 241.5 242001.50n 241.75
+ 242002n 242 243000n 242 243001n 242.5 243001.50n 242.75 243002n 243 244000n 243 244001n 243.5 244001.50n 243.75
+ 244002n 244 245000n 244 245001n 244.5 245001.50n 244.75 245002n 245 246000n 245 246001n 245.5 246001.50n 245.75
+ 246002n 246 247000n 246 247001n 246.5 247001.50n 246.75 247002n 247 248000n 247 248001n 247.5 248001.50n 247.75
+ 248002n 248 249000n 248 249001n 248.5 249001.50n 248.75 249002n 249 250000n 249 250001n 249.5 250001.50n 249.75
+ 250002n 250 251000n 250 251001n 250.5 251001.50n 250.75 251002n 251 252000n 251 252001n 251.5 252001.50n 251.75
+ 252002n 252 253000n 252 253001n 252.5 253001.50n 252.75 253002n 253 254000n 253 254001n 253.5 254001.50n 253.75
+ 254002n 254 255000n 254 255001n 254.5 255001.50n 254.75 255002n 255)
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
