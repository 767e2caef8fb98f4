* Switch lines of the model bench. With GROUP at 0 the lines follow the
* linearity walk of STEP, one line flipped a step (benches/linearity.sp), and
* CODE carries the code. GROUP at k+1 switches group k alone.
.func msb(s) {floor((s+0.5)/32)}
.func low(s) {s - 32*msb(s)}
.func walk(s) {low(s) + (msb(s) - 2*floor(msb(s)/2))*(31 - 2*low(s))}
.func bit(x,n) {floor((x+0.5)/pow(2,n)) - 2*floor((x+0.5)/pow(2,n+1))}
.func gray(s,n) {abs(bit(walk(s),n) - bit(walk(s),n+1))}
.func alone(g,k) {abs(g - k - 1) < 0.5}

bt0 ST0 0 v = (v(GROUP) < 0.5 ? msb(v(STEP)) > 0 : alone(v(GROUP),0))*dvdd
bt1 ST1 0 v = (v(GROUP) < 0.5 ? msb(v(STEP)) > 1 : alone(v(GROUP),1))*dvdd
bt2 ST2 0 v = (v(GROUP) < 0.5 ? msb(v(STEP)) > 2 : alone(v(GROUP),2))*dvdd
bt3 ST3 0 v = (v(GROUP) < 0.5 ? msb(v(STEP)) > 3 : alone(v(GROUP),3))*dvdd
bt4 ST4 0 v = (v(GROUP) < 0.5 ? msb(v(STEP)) > 4 : alone(v(GROUP),4))*dvdd
bt5 ST5 0 v = (v(GROUP) < 0.5 ? msb(v(STEP)) > 5 : alone(v(GROUP),5))*dvdd
bt6 ST6 0 v = (v(GROUP) < 0.5 ? msb(v(STEP)) > 6 : alone(v(GROUP),6))*dvdd
bb0 ST7 0 v = (v(GROUP) < 0.5 ? gray(v(STEP),0) : alone(v(GROUP),7))*dvdd
bb1 ST8 0 v = (v(GROUP) < 0.5 ? gray(v(STEP),1) : alone(v(GROUP),8))*dvdd
bb2 ST9 0 v = (v(GROUP) < 0.5 ? gray(v(STEP),2) : alone(v(GROUP),9))*dvdd
bb3 ST10 0 v = (v(GROUP) < 0.5 ? gray(v(STEP),3) : alone(v(GROUP),10))*dvdd
bb4 ST11 0 v = (v(GROUP) < 0.5 ? gray(v(STEP),4) : alone(v(GROUP),11))*dvdd
bcode CODE 0 v = 32*msb(v(STEP)) + 1*gray(v(STEP),0) + 2*gray(v(STEP),1) + 4*gray(v(STEP),2) + 8*gray(v(STEP),3) + 16*gray(v(STEP),4)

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
