.subckt dvdd_detector DVDD NOFF AVDD AVSS

* NOFF rises to AVDD while DVDD is absent, which holds every level shifter at
* steer-to-AVSS and powers the bias down. With DVDD up the pull-down wins and
* the pull-up's current is the detector's whole standby share.

* one device, 0.32 uA at ff, 3.6 V, 85 C
* Longer devices stopped the 4 kV discharges in their first nanosecond
* (timestep too small), both as four in series and as one of 160 um.
xpu NOFF AVSS AVDD AVDD sg13_hv_pmos w=0.3u l=100u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* NOFF within 1 mV of AVSS at ss, -40 C, DVDD 1.08 V
xpd NOFF DVDD AVSS AVSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends dvdd_detector
