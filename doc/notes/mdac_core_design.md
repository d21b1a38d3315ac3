# MDAC core

The core holds the OTA, the capacitor array of both sides, the top-plate switches, the flip-around switches and the output reset. Every capacitor unit is its own cap_cmim of w = l = 4.51 um, which gives 31.23 fF (1.5 fF/um2 and 40 aF/um of perimeter). Top plates sit on sump or sumn, bottom plates on the pins.

| group | units a side | bottom-plate pin |
|---|---|---|
| Cs | 16 | cs_p, cs_n |
| Cf | 16 | cf_p, cf_n |
| Csh | 16 | csh_p, csh_n |
| PN | 2 | pn_p, pn_n |
| PN wide | 1 | pnw_p, pnw_n |

## Switches

- Top plates go to vcmi through an 8 um NMOS on phi1e, 290 Ohm at slow_cold. phi1e_b is not used, since a PMOS half at 0.3 V adds capacitance and no conductance.
- Cf flips onto the output through a transmission gate on phi2 (NMOS 76 um, PMOS 152 um, L = 0.13 um). Its worst resistance over 0.4 to 0.8 V is 367 Ohm, at 0.56 V and slow_cold.
- In phi1 the outputs are shorted to each other rather than tied to vcm. The common mode then stays under the CMFB, and phi2 starts from its level.

## Summing node

The summing node carries 25 fF of estimated wiring besides the array. The ota_loop bench derives the capacitance outside the 51 array units from the Cf replica and the feedback factor: 212 to 230 fF across the corners, including the OTA input, the top-plate switch and the wiring. The feedback factor Cf / (Cs + Cf + Csh + Cpn + Cin) that follows is 0.271 to 0.280, against 0.26 in the plan with its 0.3 pF budget.

These figures are from the schematic with estimated wire loads (cparasitic elements sized at 0.1 to 0.2 fF/um of expected length). The loads were removed from mdac_core and ota once the core was drawn, and the extracted layout now carries the wiring (MDAC core layout note).

## Ports

| port | function |
|---|---|
| outp, outn | residue |
| sump, sumn | summing nodes |
| cs_p ... pnw_n | bottom plates, driven from the bootstraps and the sub-DAC |
| vcmi | summing-node level in phi1, 0.3 V |
| vcm | CMFB reference |
| iota | OTA bias, 20 uA sunk |
| phi1, phi1_b, phi1e, phi1e_b, phi2, phi2_b | clocks |
| vdd, vss | supply |
