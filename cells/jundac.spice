.subckt jundac AVDD AVSS DVDD DVSS IREF PAD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 EN

* supply and pad buses
* Typical values from the bus table that `make floorplan` prints
* (layout/jundac.py). The kit's Rparasitic carries a temperature coefficient
* and the same value at every process corner. The core takes its supplies at
* the clamp, so the discharge current's bus drop lands on PAD and not across
* the core.
xbusvdd AVDD AVDD_CL rparasitic r=0.0379
xbusvpd AVDD_CL AVDD_PD rparasitic r=0.0417
xbusscl AVSS_CL AVSS rparasitic r=0.0206
xbusspd AVSS_PD AVSS rparasitic r=0.0580
xbuspad PAD PAD_D rparasitic r=0.0312

xbias IREF VBP VBC PD PDB AVDD_CL AVSS_CL bias_mirror
xarray S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 VBP AVDD_CL unit_array
xswitch S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7 SWB8 SWB9 SWB10 SWB11 VBC CORE AVDD_CL AVSS_CL cascode_switches

* one shifter a switch line
xshift0 SEL0 SW0 SWB0 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift1 SEL1 SW1 SWB1 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift2 SEL2 SW2 SWB2 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift3 SEL3 SW3 SWB3 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift4 SEL4 SW4 SWB4 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift5 SEL5 SW5 SWB5 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift6 SEL6 SW6 SWB6 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift7 SEL7 SW7 SWB7 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift8 SEL8 SW8 SWB8 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift9 SEL9 SW9 SWB9 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift10 SEL10 SW10 SWB10 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xshift11 SEL11 SW11 SWB11 NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter

* power-down, EN low or DVDD absent
xshiften EN PD PDB NOFF DVDD DVSS AVDD_CL AVSS_CL level_shifter
xdetect DVDD NOFF AVDD_CL AVSS_CL dvdd_detector

* output and protection
xpad PAD_D CORE AVDD_PD AVSS_PD pad_network
xclamp AVDD_CL AVSS_CL esd_clamp

* supply decoupling, also the charge reservoir for the clamp's first nanosecond
xdecap AVDD_CL AVSS_CL cap_cmim w=80u l=80u

* wire loads
xwpad PAD AVSS cparasitic c=200f
xwdvdd DVDD DVSS cparasitic c=200f
.ends jundac
