.subckt jundac AVDD AVSS DVDD DVSS IREF PAD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11

xbias IREF VBP VBC AVDD AVSS bias_mirror
xarray S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 VBP AVDD unit_array
xswitch S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7 SWB8 SWB9 SWB10 SWB11 VBC CORE AVDD AVSS cascode_switches

* one shifter a switch line
xshift0 SEL0 SW0 SWB0 DVDD DVSS AVDD AVSS level_shifter
xshift1 SEL1 SW1 SWB1 DVDD DVSS AVDD AVSS level_shifter
xshift2 SEL2 SW2 SWB2 DVDD DVSS AVDD AVSS level_shifter
xshift3 SEL3 SW3 SWB3 DVDD DVSS AVDD AVSS level_shifter
xshift4 SEL4 SW4 SWB4 DVDD DVSS AVDD AVSS level_shifter
xshift5 SEL5 SW5 SWB5 DVDD DVSS AVDD AVSS level_shifter
xshift6 SEL6 SW6 SWB6 DVDD DVSS AVDD AVSS level_shifter
xshift7 SEL7 SW7 SWB7 DVDD DVSS AVDD AVSS level_shifter
xshift8 SEL8 SW8 SWB8 DVDD DVSS AVDD AVSS level_shifter
xshift9 SEL9 SW9 SWB9 DVDD DVSS AVDD AVSS level_shifter
xshift10 SEL10 SW10 SWB10 DVDD DVSS AVDD AVSS level_shifter
xshift11 SEL11 SW11 SWB11 DVDD DVSS AVDD AVSS level_shifter

* output and protection
xpad PAD CORE AVDD AVSS pad_network
xclamp AVDD AVSS esd_clamp

* supply decoupling, also the charge reservoir for the clamp's first nanosecond
xdecap AVDD AVSS cap_cmim w=80u l=80u

* wire loads
xwpad PAD AVSS cparasitic c=200f
xwdvdd DVDD DVSS cparasitic c=200f
.ends jundac
