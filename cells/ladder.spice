.subckt ladder vrefp vrefn tap_p3 tap_p1 tap_m1 tap_m3 vss

* SEGMENTS
xr1a vrefp middle1 vss rppd w=2u l=3.6u b=0 ; 500 ohm, two units make 1 kohm and 62.5 uA
xr1b middle1 tap_p3 vss rppd w=2u l=3.6u b=0
xr2a tap_p3 middle2 vss rppd w=2u l=3.6u b=0
xr2b middle2 tap_p2 vss rppd w=2u l=3.6u b=0
xr3a tap_p2 middle3 vss rppd w=2u l=3.6u b=0
xr3b middle3 tap_p1 vss rppd w=2u l=3.6u b=0
xr4a tap_p1 middle4 vss rppd w=2u l=3.6u b=0
xr4b middle4 tap_0 vss rppd w=2u l=3.6u b=0
xr5a tap_0 middle5 vss rppd w=2u l=3.6u b=0
xr5b middle5 tap_m1 vss rppd w=2u l=3.6u b=0
xr6a tap_m1 middle6 vss rppd w=2u l=3.6u b=0
xr6b middle6 tap_m2 vss rppd w=2u l=3.6u b=0
xr7a tap_m2 middle7 vss rppd w=2u l=3.6u b=0
xr7b middle7 tap_m3 vss rppd w=2u l=3.6u b=0
xr8a tap_m3 middle8 vss rppd w=2u l=3.6u b=0
xr8b middle8 vrefn vss rppd w=2u l=3.6u b=0

* DECOUPLING
xc_tap_p3 tap_p3 vss cap_cmim w=36u l=36u ; 1.9 pF, the 20 mV step drawn at phi2 settles to 25 uV (slow_hot)
xc_tap_p1 tap_p1 vss cap_cmim w=36u l=36u
xc_tap_m1 tap_m1 vss cap_cmim w=36u l=36u
xc_tap_m3 tap_m3 vss cap_cmim w=36u l=36u

* WIRING
xw_tap_p3 tap_p3 vss cparasitic c=2f
xw_tap_p2 tap_p2 vss cparasitic c=2f
xw_tap_p1 tap_p1 vss cparasitic c=2f
xw_tap_0 tap_0 vss cparasitic c=2f
xw_tap_m1 tap_m1 vss cparasitic c=2f
xw_tap_m2 tap_m2 vss cparasitic c=2f
xw_tap_m3 tap_m3 vss cparasitic c=2f
xw_middle1 middle1 vss cparasitic c=1f
xw_middle2 middle2 vss cparasitic c=1f
xw_middle3 middle3 vss cparasitic c=1f
xw_middle4 middle4 vss cparasitic c=1f
xw_middle5 middle5 vss cparasitic c=1f
xw_middle6 middle6 vss cparasitic c=1f
xw_middle7 middle7 vss cparasitic c=1f
xw_middle8 middle8 vss cparasitic c=1f
.ends ladder
