* Switch lines of the linearity and model benches. Every step of STEP flips
* exactly one line: the five binary lines follow a reflected Gray code inside
* each group of 32, and the thermometer advances by one line between groups.
* CODE carries the code that the lines spell. GROUP at k+1 switches group k
* alone.

* steps 0 to 255, each held 1 us after a 2 ns ramp
vstep STEP 0 dc 0 pwl(0 0 1000n 0 1002n 1 2000n 1 2002n 2 3000n 2 3002n 3 4000n 3
+ 4002n 4 5000n 4 5002n 5 6000n 5 6002n 6 7000n 6 7002n 7 8000n 7
+ 8002n 8 9000n 8 9002n 9 10000n 9 10002n 10 11000n 10 11002n 11 12000n 11
+ 12002n 12 13000n 12 13002n 13 14000n 13 14002n 14 15000n 14 15002n 15 16000n 15
+ 16002n 16 17000n 16 17002n 17 18000n 17 18002n 18 19000n 18 19002n 19 20000n 19
+ 20002n 20 21000n 20 21002n 21 22000n 21 22002n 22 23000n 22 23002n 23 24000n 23
+ 24002n 24 25000n 24 25002n 25 26000n 25 26002n 26 27000n 26 27002n 27 28000n 27
+ 28002n 28 29000n 28 29002n 29 30000n 29 30002n 30 31000n 30 31002n 31 32000n 31
+ 32002n 32 33000n 32 33002n 33 34000n 33 34002n 34 35000n 34 35002n 35 36000n 35
+ 36002n 36 37000n 36 37002n 37 38000n 37 38002n 38 39000n 38 39002n 39 40000n 39
+ 40002n 40 41000n 40 41002n 41 42000n 41 42002n 42 43000n 42 43002n 43 44000n 43
+ 44002n 44 45000n 44 45002n 45 46000n 45 46002n 46 47000n 46 47002n 47 48000n 47
+ 48002n 48 49000n 48 49002n 49 50000n 49 50002n 50 51000n 50 51002n 51 52000n 51
+ 52002n 52 53000n 52 53002n 53 54000n 53 54002n 54 55000n 54 55002n 55 56000n 55
+ 56002n 56 57000n 56 57002n 57 58000n 57 58002n 58 59000n 58 59002n 59 60000n 59
+ 60002n 60 61000n 60 61002n 61 62000n 61 62002n 62 63000n 62 63002n 63 64000n 63
+ 64002n 64 65000n 64 65002n 65 66000n 65 66002n 66 67000n 66 67002n 67 68000n 67
+ 68002n 68 69000n 68 69002n 69 70000n 69 70002n 70 71000n 70 71002n 71 72000n 71
+ 72002n 72 73000n 72 73002n 73 74000n 73 74002n 74 75000n 74 75002n 75 76000n 75
+ 76002n 76 77000n 76 77002n 77 78000n 77 78002n 78 79000n 78 79002n 79 80000n 79
+ 80002n 80 81000n 80 81002n 81 82000n 81 82002n 82 83000n 82 83002n 83 84000n 83
+ 84002n 84 85000n 84 85002n 85 86000n 85 86002n 86 87000n 86 87002n 87 88000n 87
+ 88002n 88 89000n 88 89002n 89 90000n 89 90002n 90 91000n 90 91002n 91 92000n 91
+ 92002n 92 93000n 92 93002n 93 94000n 93 94002n 94 95000n 94 95002n 95 96000n 95
+ 96002n 96 97000n 96 97002n 97 98000n 97 98002n 98 99000n 98 99002n 99 100000n 99
+ 100002n 100 101000n 100 101002n 101 102000n 101 102002n 102 103000n 102 103002n 103 104000n 103
+ 104002n 104 105000n 104 105002n 105 106000n 105 106002n 106 107000n 106 107002n 107 108000n 107
+ 108002n 108 109000n 108 109002n 109 110000n 109 110002n 110 111000n 110 111002n 111 112000n 111
+ 112002n 112 113000n 112 113002n 113 114000n 113 114002n 114 115000n 114 115002n 115 116000n 115
+ 116002n 116 117000n 116 117002n 117 118000n 117 118002n 118 119000n 118 119002n 119 120000n 119
+ 120002n 120 121000n 120 121002n 121 122000n 121 122002n 122 123000n 122 123002n 123 124000n 123
+ 124002n 124 125000n 124 125002n 125 126000n 125 126002n 126 127000n 126 127002n 127 128000n 127
+ 128002n 128 129000n 128 129002n 129 130000n 129 130002n 130 131000n 130 131002n 131 132000n 131
+ 132002n 132 133000n 132 133002n 133 134000n 133 134002n 134 135000n 134 135002n 135 136000n 135
+ 136002n 136 137000n 136 137002n 137 138000n 137 138002n 138 139000n 138 139002n 139 140000n 139
+ 140002n 140 141000n 140 141002n 141 142000n 141 142002n 142 143000n 142 143002n 143 144000n 143
+ 144002n 144 145000n 144 145002n 145 146000n 145 146002n 146 147000n 146 147002n 147 148000n 147
+ 148002n 148 149000n 148 149002n 149 150000n 149 150002n 150 151000n 150 151002n 151 152000n 151
+ 152002n 152 153000n 152 153002n 153 154000n 153 154002n 154 155000n 154 155002n 155 156000n 155
+ 156002n 156 157000n 156 157002n 157 158000n 157 158002n 158 159000n 158 159002n 159 160000n 159
+ 160002n 160 161000n 160 161002n 161 162000n 161 162002n 162 163000n 162 163002n 163 164000n 163
+ 164002n 164 165000n 164 165002n 165 166000n 165 166002n 166 167000n 166 167002n 167 168000n 167
+ 168002n 168 169000n 168 169002n 169 170000n 169 170002n 170 171000n 170 171002n 171 172000n 171
+ 172002n 172 173000n 172 173002n 173 174000n 173 174002n 174 175000n 174 175002n 175 176000n 175
+ 176002n 176 177000n 176 177002n 177 178000n 177 178002n 178 179000n 178 179002n 179 180000n 179
+ 180002n 180 181000n 180 181002n 181 182000n 181 182002n 182 183000n 182 183002n 183 184000n 183
+ 184002n 184 185000n 184 185002n 185 186000n 185 186002n 186 187000n 186 187002n 187 188000n 187
+ 188002n 188 189000n 188 189002n 189 190000n 189 190002n 190 191000n 190 191002n 191 192000n 191
+ 192002n 192 193000n 192 193002n 193 194000n 193 194002n 194 195000n 194 195002n 195 196000n 195
+ 196002n 196 197000n 196 197002n 197 198000n 197 198002n 198 199000n 198 199002n 199 200000n 199
+ 200002n 200 201000n 200 201002n 201 202000n 201 202002n 202 203000n 202 203002n 203 204000n 203
+ 204002n 204 205000n 204 205002n 205 206000n 205 206002n 206 207000n 206 207002n 207 208000n 207
+ 208002n 208 209000n 208 209002n 209 210000n 209 210002n 210 211000n 210 211002n 211 212000n 211
+ 212002n 212 213000n 212 213002n 213 214000n 213 214002n 214 215000n 214 215002n 215 216000n 215
+ 216002n 216 217000n 216 217002n 217 218000n 217 218002n 218 219000n 218 219002n 219 220000n 219
+ 220002n 220 221000n 220 221002n 221 222000n 221 222002n 222 223000n 222 223002n 223 224000n 223
+ 224002n 224 225000n 224 225002n 225 226000n 225 226002n 226 227000n 226 227002n 227 228000n 227
+ 228002n 228 229000n 228 229002n 229 230000n 229 230002n 230 231000n 230 231002n 231 232000n 231
+ 232002n 232 233000n 232 233002n 233 234000n 233 234002n 234 235000n 234 235002n 235 236000n 235
+ 236002n 236 237000n 236 237002n 237 238000n 237 238002n 238 239000n 238 239002n 239 240000n 239
+ 240002n 240 241000n 240 241002n 241 242000n 241 242002n 242 243000n 242 243002n 243 244000n 243
+ 244002n 244 245000n 244 245002n 245 246000n 245 246002n 246 247000n 246 247002n 247 248000n 247
+ 248002n 248 249000n 248 249002n 249 250000n 249 250002n 250 251000n 250 251002n 251 252000n 251
+ 252002n 252 253000n 252 253002n 253 254000n 253 254002n 254 255000n 254 255002n 255)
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

* lines at DVDD through 1 kohm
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
