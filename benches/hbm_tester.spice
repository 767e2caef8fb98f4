* relay, closing over 0.2 ns at the start of the record
vrelay relay_control 0 pwl(0 0 0.2n 1)
.model relay aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=0.2 log=TRUE)

* The mid-window tester is written out: 1.4 pF across the resistor and 7 uH
* give 0.67 A/kV with a 5.8 ns rise and a 142 ns decay into a short. The
* control block then alters it to the fast-edge tester, 0.05 pF and 1.65 uH,
* for 0.64 A/kV with a 2.06 ns rise and a 151 ns decay.

* tester, its output tester_out joined to the stressed pin by the deck
ctester tester_charge 0 100p ic={hbm_volts}
arelay relay_control (tester_charge tester_relay) relay
crelay tester_relay 0 1p
rtester tester_relay tester_series 1.5k
cseries tester_relay tester_series 1.4p
ltester tester_series tester_out 7u
cboard tester_out 0 1p

* same tester into a short
cshort_tester short_charge 0 100p ic={hbm_volts}
ashort relay_control (short_charge short_relay) relay
cshort_relay short_relay 0 1p
rshort_tester short_relay short_series 1.5k
cshort_series short_relay short_series 1.4p
lshort_tester short_series short_out 7u
cshort_board short_out 0 1p
vshort short_out 0 0

* Breakpoints every 0.03 ns through the first 5 ns force the fast edge's
* fine steps: ngspice takes about four steps between two breakpoints, so no
* step there exceeds 0.02 ns. A fine print step would cap the step over the
* whole record instead.

* time grid
vgrid grid 0 pwl(0.00n 0 0.03n 1 0.06n 0 0.09n 1 0.12n 0 0.15n 1 0.18n 0 0.21n 1 0.24n 0 0.27n 1 0.30n 0 0.33n 1
+ 0.36n 0 0.39n 1 0.42n 0 0.45n 1 0.48n 0 0.51n 1 0.54n 0 0.57n 1 0.60n 0 0.63n 1 0.66n 0 0.69n 1
+ 0.72n 0 0.75n 1 0.78n 0 0.81n 1 0.84n 0 0.87n 1 0.90n 0 0.93n 1 0.96n 0 0.99n 1 1.02n 0 1.05n 1
+ 1.08n 0 1.11n 1 1.14n 0 1.17n 1 1.20n 0 1.23n 1 1.26n 0 1.29n 1 1.32n 0 1.35n 1 1.38n 0 1.41n 1
+ 1.44n 0 1.47n 1 1.50n 0 1.53n 1 1.56n 0 1.59n 1 1.62n 0 1.65n 1 1.68n 0 1.71n 1 1.74n 0 1.77n 1
+ 1.80n 0 1.83n 1 1.86n 0 1.89n 1 1.92n 0 1.95n 1 1.98n 0 2.01n 1 2.04n 0 2.07n 1 2.10n 0 2.13n 1
+ 2.16n 0 2.19n 1 2.22n 0 2.25n 1 2.28n 0 2.31n 1 2.34n 0 2.37n 1 2.40n 0 2.43n 1 2.46n 0 2.49n 1
+ 2.52n 0 2.55n 1 2.58n 0 2.61n 1 2.64n 0 2.67n 1 2.70n 0 2.73n 1 2.76n 0 2.79n 1 2.82n 0 2.85n 1
+ 2.88n 0 2.91n 1 2.94n 0 2.97n 1 3.00n 0 3.03n 1 3.06n 0 3.09n 1 3.12n 0 3.15n 1 3.18n 0 3.21n 1
+ 3.24n 0 3.27n 1 3.30n 0 3.33n 1 3.36n 0 3.39n 1 3.42n 0 3.45n 1 3.48n 0 3.51n 1 3.54n 0 3.57n 1
+ 3.60n 0 3.63n 1 3.66n 0 3.69n 1 3.72n 0 3.75n 1 3.78n 0 3.81n 1 3.84n 0 3.87n 1 3.90n 0 3.93n 1
+ 3.96n 0 3.99n 1 4.02n 0 4.05n 1 4.08n 0 4.11n 1 4.14n 0 4.17n 1 4.20n 0 4.23n 1 4.26n 0 4.29n 1
+ 4.32n 0 4.35n 1 4.38n 0 4.41n 1 4.44n 0 4.47n 1 4.50n 0 4.53n 1 4.56n 0 4.59n 1 4.62n 0 4.65n 1
+ 4.68n 0 4.71n 1 4.74n 0 4.77n 1 4.80n 0 4.83n 1 4.86n 0 4.89n 1 4.92n 0 4.95n 1 4.98n 0 5.01n 1)
rgrid grid 0 1k
