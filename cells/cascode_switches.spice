.subckt cascode_switches S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7 SWB8 SWB9 SWB10 SWB11 VBC CORE AVDD AVSS

* group 0, 32 units
xc0 C0 VBC S0 AVDD sg13_hv_pmos w=4.5u l=0.5u m=32 ad=1.53p as=1.53p pd=9.68u ps=9.68u  $ gm/ID 10 at tt, 4.5 um a unit
xon0 CORE SW0 C0 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ triode with the gate at AVSS, 2 um a unit
xoff0 AVSS SWB0 C0 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 1, 32 units
xc1 C1 VBC S1 AVDD sg13_hv_pmos w=4.5u l=0.5u m=32 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon1 CORE SW1 C1 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff1 AVSS SWB1 C1 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 2, 32 units
xc2 C2 VBC S2 AVDD sg13_hv_pmos w=4.5u l=0.5u m=32 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon2 CORE SW2 C2 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff2 AVSS SWB2 C2 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 3, 32 units
xc3 C3 VBC S3 AVDD sg13_hv_pmos w=4.5u l=0.5u m=32 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon3 CORE SW3 C3 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff3 AVSS SWB3 C3 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 4, 32 units
xc4 C4 VBC S4 AVDD sg13_hv_pmos w=4.5u l=0.5u m=32 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon4 CORE SW4 C4 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff4 AVSS SWB4 C4 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 5, 32 units
xc5 C5 VBC S5 AVDD sg13_hv_pmos w=4.5u l=0.5u m=32 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon5 CORE SW5 C5 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff5 AVSS SWB5 C5 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 6, 32 units
xc6 C6 VBC S6 AVDD sg13_hv_pmos w=4.5u l=0.5u m=32 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon6 CORE SW6 C6 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff6 AVSS SWB6 C6 AVDD sg13_hv_pmos w=2u l=0.4u m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 7, 1 units
xc7 C7 VBC S7 AVDD sg13_hv_pmos w=4.5u l=0.5u m=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon7 CORE SW7 C7 AVDD sg13_hv_pmos w=2u l=0.4u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff7 AVSS SWB7 C7 AVDD sg13_hv_pmos w=2u l=0.4u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 8, 2 units
xc8 C8 VBC S8 AVDD sg13_hv_pmos w=4.5u l=0.5u m=2 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon8 CORE SW8 C8 AVDD sg13_hv_pmos w=2u l=0.4u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff8 AVSS SWB8 C8 AVDD sg13_hv_pmos w=2u l=0.4u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 9, 4 units
xc9 C9 VBC S9 AVDD sg13_hv_pmos w=4.5u l=0.5u m=4 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon9 CORE SW9 C9 AVDD sg13_hv_pmos w=2u l=0.4u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff9 AVSS SWB9 C9 AVDD sg13_hv_pmos w=2u l=0.4u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 10, 8 units
xc10 C10 VBC S10 AVDD sg13_hv_pmos w=4.5u l=0.5u m=8 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon10 CORE SW10 C10 AVDD sg13_hv_pmos w=2u l=0.4u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff10 AVSS SWB10 C10 AVDD sg13_hv_pmos w=2u l=0.4u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* group 11, 16 units
xc11 C11 VBC S11 AVDD sg13_hv_pmos w=4.5u l=0.5u m=16 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xon11 CORE SW11 C11 AVDD sg13_hv_pmos w=2u l=0.4u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff11 AVSS SWB11 C11 AVDD sg13_hv_pmos w=2u l=0.4u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends cascode_switches
