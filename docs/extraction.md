# Extraction: Magic beside klayout-pex

Written by `make extraction` (`kudu-pulse extraction --publish`) from the cells and the
Magic extraction that `kudu-pulse char` characterizes; `tests/test_extraction.py`
regenerates it and checks it. Magic: the characterizer's recipe
(`kudu_pulse/signoff/extract.py`: every capacitance of the `.ext` file once, no
resistance step). klayout-pex (PyPI `klayout-pex`): its 2.5D engine, capacitances (CC
mode; RC mode gives the same totals and adds wire resistance, used for the latch delay
below), nets named by its LVS against the schematic; Magic's nodes are named by the
schematic net at their point in that LVS. Ground is VSS (the substrate and the VSS
net); fF.

## Calibration lines

Lines 10 um long at the rule table's minimum width, alone or in pairs; capacitance of line A.

| structure | line | spacing (um) | to ground, Magic / klayout-pex | coupling, Magic / klayout-pex | coupling, klayout-pex / Magic |
|---|---|---|---|---|---|
| m1_line | Metal1 0.16 um |  | 0.860 / 0.860 |  |  |
| m1_pair_min | Metal1 0.16 um | 0.18 | 0.496 / 0.500 | 2.210 / 1.168 | 0.53 |
| m1_pair_3x | Metal1 0.16 um | 0.54 | 0.556 / 0.567 | 0.586 / 0.297 | 0.51 |
| m2_pair_min | Metal2 0.2 um | 0.21 | 0.415 / 0.420 | 2.277 / 1.158 | 0.51 |

## The kit's sg13g2_dlhq_1: D -> Q at tt, 80 ps, 5 fF

| netlist | rise (ps) | fall (ps) |
|---|---|---|
| Magic, capacitance only (the characterizer's) | 252.3 | 224.1 |
| klayout-pex, capacitance only | 235.2 | 209.0 |
| klayout-pex, with wire and via resistance | 237.8 | 212.0 |
| the kit's Liberty (typ 1.20 V 25 C) | 214.9 | 192.5 |

On these lines the two agree on the capacitance to ground; Magic's sidewall coupling is 2.0 times klayout-pex's. A cell's net mixes both, so its klayout-pex / Magic ratio lies between 0.51 and 1.02 where nothing else parts them.

## Nets beyond 20%

Every net whose larger total is above 1 fF and whose totals differ by more than 20% of Magic's, with the reason (UNEXPLAINED where the calibration lines do not explain it; `tests/test_extraction.py` fails on such a net).

| cell | net | Magic | klayout-pex | klayout-pex / Magic | reason |
|---|---|---|---|---|---|
| kp_plat_x1 | Q | 1.647 | 1.180 | 0.72 | within the calibration lines' 0.51 to 1.02: to ground 0.392 / 0.311, coupling 1.255 / 0.869 fF (Magic / klayout-pex) |
| kp_plat_x1 | QB | 1.544 | 1.143 | 0.74 | within the calibration lines' 0.51 to 1.02: to ground 0.363 / 0.294, coupling 1.181 / 0.849 fF (Magic / klayout-pex) |
| kp_plat_x2 | FOOT | 1.373 | 0.978 | 0.71 | within the calibration lines' 0.51 to 1.02: to ground 0.802 / 0.543, coupling 0.571 / 0.434 fF (Magic / klayout-pex) |
| kp_plat_x2 | Q | 1.812 | 1.343 | 0.74 | within the calibration lines' 0.51 to 1.02: to ground 0.364 / 0.274, coupling 1.448 / 1.069 fF (Magic / klayout-pex) |
| kp_plat_x2 | QB | 1.872 | 1.364 | 0.73 | within the calibration lines' 0.51 to 1.02: to ground 0.395 / 0.303, coupling 1.477 / 1.061 fF (Magic / klayout-pex) |
| kp_tlat_x1 | QB_INT | 1.918 | 1.447 | 0.75 | within the calibration lines' 0.51 to 1.02: to ground 0.448 / 0.359, coupling 1.469 / 1.088 fF (Magic / klayout-pex) |
| kp_tlat_x1 | Q_INT | 1.469 | 1.126 | 0.77 | within the calibration lines' 0.51 to 1.02: to ground 0.413 / 0.324, coupling 1.057 / 0.802 fF (Magic / klayout-pex) |
| kp_cpg_n | CLKDN | 1.545 | 1.090 | 0.71 | within the calibration lines' 0.51 to 1.02: to ground 0.381 / 0.292, coupling 1.164 / 0.798 fF (Magic / klayout-pex) |
| kp_cpg_n | DLY1 | 1.384 | 1.014 | 0.73 | within the calibration lines' 0.51 to 1.02: to ground 0.368 / 0.300, coupling 1.016 / 0.714 fF (Magic / klayout-pex) |
| kp_cpg_n | P | 1.196 | 0.833 | 0.70 | within the calibration lines' 0.51 to 1.02: to ground 0.389 / 0.257, coupling 0.807 / 0.576 fF (Magic / klayout-pex) |
| kp_cpg_n | PB | 1.760 | 1.362 | 0.77 | within the calibration lines' 0.51 to 1.02: to ground 0.468 / 0.369, coupling 1.293 / 0.993 fF (Magic / klayout-pex) |
| kp_cpg_w | CLKDN | 1.659 | 1.118 | 0.67 | within the calibration lines' 0.51 to 1.02: to ground 0.266 / 0.203, coupling 1.393 / 0.915 fF (Magic / klayout-pex) |
| kp_cpg_w | DLY1 | 1.776 | 1.263 | 0.71 | within the calibration lines' 0.51 to 1.02: to ground 0.360 / 0.305, coupling 1.416 / 0.958 fF (Magic / klayout-pex) |
| kp_cpg_w | DLY2 | 1.148 | 0.902 | 0.79 | within the calibration lines' 0.51 to 1.02: to ground 0.422 / 0.354, coupling 0.725 / 0.548 fF (Magic / klayout-pex) |
| kp_cpg_w | P | 1.191 | 0.829 | 0.70 | within the calibration lines' 0.51 to 1.02: to ground 0.389 / 0.257, coupling 0.802 / 0.572 fF (Magic / klayout-pex) |
| kp_cpg_w | PB | 1.742 | 1.348 | 0.77 | within the calibration lines' 0.51 to 1.02: to ground 0.468 / 0.369, coupling 1.275 / 0.979 fF (Magic / klayout-pex) |
| kp_pdly | DLY2 | 1.089 | 0.807 | 0.74 | within the calibration lines' 0.51 to 1.02: to ground 0.257 / 0.215, coupling 0.832 / 0.592 fF (Magic / klayout-pex) |
| kp_pdly | YB | 1.085 | 0.762 | 0.70 | within the calibration lines' 0.51 to 1.02: to ground 0.270 / 0.209, coupling 0.815 / 0.553 fF (Magic / klayout-pex) |
| kp_tspc_div2_x1 | Q | 1.185 | 0.883 | 0.74 | within the calibration lines' 0.51 to 1.02: to ground 0.331 / 0.270, coupling 0.855 / 0.612 fF (Magic / klayout-pex) |
| kp_tspc_div2_x1 | QBI | 2.234 | 1.671 | 0.75 | within the calibration lines' 0.51 to 1.02: to ground 0.480 / 0.404, coupling 1.753 / 1.267 fF (Magic / klayout-pex) |
| kp_tspc_div2_x1 | STG1 | 1.096 | 0.792 | 0.72 | within the calibration lines' 0.51 to 1.02: to ground 0.366 / 0.284, coupling 0.730 / 0.508 fF (Magic / klayout-pex) |
| kp_tspc_div2_x1 | STG2 | 1.161 | 0.872 | 0.75 | within the calibration lines' 0.51 to 1.02: to ground 0.289 / 0.219, coupling 0.872 / 0.653 fF (Magic / klayout-pex) |
| kp_tspc_div2_x2 | Q | 2.242 | 1.557 | 0.69 | within the calibration lines' 0.51 to 1.02: to ground 0.384 / 0.302, coupling 1.858 / 1.255 fF (Magic / klayout-pex) |
| kp_tspc_div2_x2 | QBI | 3.134 | 2.309 | 0.74 | within the calibration lines' 0.51 to 1.02: to ground 0.581 / 0.501, coupling 2.553 / 1.808 fF (Magic / klayout-pex) |
| kp_tspc_div2_x2 | STG1 | 1.546 | 1.037 | 0.67 | within the calibration lines' 0.51 to 1.02: to ground 0.474 / 0.362, coupling 1.072 / 0.675 fF (Magic / klayout-pex) |
| kp_tspc_div2_x2 | STG2 | 1.511 | 1.156 | 0.76 | within the calibration lines' 0.51 to 1.02: to ground 0.408 / 0.328, coupling 1.104 / 0.828 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x1 | Q | 1.438 | 1.011 | 0.70 | within the calibration lines' 0.51 to 1.02: to ground 0.337 / 0.281, coupling 1.102 / 0.730 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x1 | QBI | 2.560 | 1.863 | 0.73 | within the calibration lines' 0.51 to 1.02: to ground 0.504 / 0.396, coupling 2.055 / 1.467 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x1 | STG1 | 1.068 | 0.745 | 0.70 | within the calibration lines' 0.51 to 1.02: to ground 0.365 / 0.279, coupling 0.703 / 0.466 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x1 | STG2 | 1.539 | 1.034 | 0.67 | within the calibration lines' 0.51 to 1.02: to ground 0.204 / 0.163, coupling 1.335 / 0.871 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x2 | CLK | 2.142 | 1.617 | 0.75 | within the calibration lines' 0.51 to 1.02: to ground 0.328 / 0.291, coupling 1.814 / 1.326 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x2 | Q | 1.866 | 1.400 | 0.75 | within the calibration lines' 0.51 to 1.02: to ground 0.511 / 0.392, coupling 1.355 / 1.008 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x2 | QBI | 3.144 | 2.342 | 0.74 | within the calibration lines' 0.51 to 1.02: to ground 0.683 / 0.559, coupling 2.461 / 1.783 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x2 | S3N | 1.475 | 0.946 | 0.64 | within the calibration lines' 0.51 to 1.02: to ground 0.319 / 0.219, coupling 1.156 / 0.727 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x2 | STG1 | 1.447 | 1.094 | 0.76 | within the calibration lines' 0.51 to 1.02: to ground 0.434 / 0.330, coupling 1.013 / 0.764 fF (Magic / klayout-pex) |
| kp_tspc_div2r_x2 | STG2 | 1.627 | 1.193 | 0.73 | within the calibration lines' 0.51 to 1.02: to ground 0.218 / 0.176, coupling 1.409 / 1.017 fF (Magic / klayout-pex) |
| kp_tspc_div23 | A_S1 | 1.290 | 0.839 | 0.65 | within the calibration lines' 0.51 to 1.02: to ground 0.287 / 0.217, coupling 1.003 / 0.622 fF (Magic / klayout-pex) |
| kp_tspc_div23 | A_S2 | 1.652 | 1.080 | 0.65 | within the calibration lines' 0.51 to 1.02: to ground 0.185 / 0.143, coupling 1.467 / 0.936 fF (Magic / klayout-pex) |
| kp_tspc_div23 | B_S1 | 1.275 | 0.864 | 0.68 | within the calibration lines' 0.51 to 1.02: to ground 0.325 / 0.262, coupling 0.950 / 0.601 fF (Magic / klayout-pex) |
| kp_tspc_div23 | B_S2 | 1.510 | 1.053 | 0.70 | within the calibration lines' 0.51 to 1.02: to ground 0.313 / 0.244, coupling 1.197 / 0.809 fF (Magic / klayout-pex) |
| kp_tspc_div23 | CLK | 3.656 | 2.597 | 0.71 | within the calibration lines' 0.51 to 1.02: to ground 0.563 / 0.458, coupling 3.093 / 2.138 fF (Magic / klayout-pex) |
| kp_tspc_div23 | MCB | 1.305 | 0.948 | 0.73 | within the calibration lines' 0.51 to 1.02: to ground 0.296 / 0.240, coupling 1.010 / 0.709 fF (Magic / klayout-pex) |
| kp_tspc_div23 | Q1 | 2.335 | 1.526 | 0.65 | within the calibration lines' 0.51 to 1.02: to ground 0.275 / 0.221, coupling 2.060 / 1.305 fF (Magic / klayout-pex) |
| kp_tspc_div23 | QB1 | 2.276 | 1.648 | 0.72 | within the calibration lines' 0.51 to 1.02: to ground 0.493 / 0.405, coupling 1.782 / 1.243 fF (Magic / klayout-pex) |
| kp_tspc_div23 | QB2 | 3.627 | 2.491 | 0.69 | within the calibration lines' 0.51 to 1.02: to ground 0.413 / 0.358, coupling 3.214 / 2.132 fF (Magic / klayout-pex) |
| kp_cntbit | CI | 1.860 | 1.342 | 0.72 | within the calibration lines' 0.51 to 1.02: to ground 0.194 / 0.178, coupling 1.665 / 1.164 fF (Magic / klayout-pex) |
| kp_cntbit | CIB | 2.321 | 1.618 | 0.70 | within the calibration lines' 0.51 to 1.02: to ground 0.335 / 0.283, coupling 1.986 / 1.335 fF (Magic / klayout-pex) |
| kp_cntbit | CLK | 1.719 | 1.253 | 0.73 | within the calibration lines' 0.51 to 1.02: to ground 0.256 / 0.220, coupling 1.463 / 1.032 fF (Magic / klayout-pex) |
| kp_cntbit | Q | 1.854 | 1.283 | 0.69 | within the calibration lines' 0.51 to 1.02: to ground 0.309 / 0.237, coupling 1.545 / 1.046 fF (Magic / klayout-pex) |
| kp_cntbit | QBI | 3.602 | 2.620 | 0.73 | within the calibration lines' 0.51 to 1.02: to ground 0.882 / 0.754, coupling 2.721 / 1.866 fF (Magic / klayout-pex) |
| kp_cntbit | STG1 | 1.540 | 1.050 | 0.68 | within the calibration lines' 0.51 to 1.02: to ground 0.282 / 0.202, coupling 1.258 / 0.848 fF (Magic / klayout-pex) |
| kp_cntbit | STG2 | 1.540 | 1.032 | 0.67 | within the calibration lines' 0.51 to 1.02: to ground 0.224 / 0.168, coupling 1.317 / 0.865 fF (Magic / klayout-pex) |
| sg13g2_dlhq_1 | DB | 1.100 | 0.754 | 0.68 | within the calibration lines' 0.51 to 1.02: to ground 0.223 / 0.174, coupling 0.877 / 0.579 fF (Magic / klayout-pex) |
| sg13g2_dlhq_1 | GATE_B | 2.465 | 1.610 | 0.65 | within the calibration lines' 0.51 to 1.02: to ground 0.168 / 0.130, coupling 2.297 / 1.480 fF (Magic / klayout-pex) |
| sg13g2_dlhq_1 | GATE_BB | 1.724 | 1.108 | 0.64 | within the calibration lines' 0.51 to 1.02: to ground 0.093 / 0.074, coupling 1.631 / 1.034 fF (Magic / klayout-pex) |
| sg13g2_dlhq_1 | NET7 | 1.281 | 0.763 | 0.60 | within the calibration lines' 0.51 to 1.02: to ground 0.271 / 0.165, coupling 1.010 / 0.597 fF (Magic / klayout-pex) |
| sg13g2_dlhq_1 | QINT | 1.618 | 1.055 | 0.65 | within the calibration lines' 0.51 to 1.02: to ground 0.150 / 0.118, coupling 1.468 / 0.937 fF (Magic / klayout-pex) |
| sg13g2_dlhq_1 | QINT_B | 2.692 | 1.762 | 0.65 | within the calibration lines' 0.51 to 1.02: to ground 0.985 / 0.626, coupling 1.707 / 1.136 fF (Magic / klayout-pex) |
| sg13g2_dlhq_1 | VDD | 2.305 | 1.750 | 0.76 | within the calibration lines' 0.51 to 1.02: to ground 0.355 / 0.385, coupling 1.950 / 1.365 fF (Magic / klayout-pex) |
| sg13g2_dfrbp_1 | CLKNEG | 1.903 | 1.447 | 0.76 | within the calibration lines' 0.51 to 1.02: to ground 0.475 / 0.400, coupling 1.428 / 1.047 fF (Magic / klayout-pex) |
| sg13g2_dfrbp_1 | CLKPOS | 2.190 | 1.459 | 0.67 | within the calibration lines' 0.51 to 1.02: to ground 0.201 / 0.170, coupling 1.989 / 1.290 fF (Magic / klayout-pex) |
| sg13g2_dfrbp_1 | DB | 2.929 | 1.759 | 0.60 | within the calibration lines' 0.51 to 1.02: to ground 0.193 / 0.135, coupling 2.736 / 1.624 fF (Magic / klayout-pex) |
| sg13g2_dfrbp_1 | NET4 | 4.414 | 2.649 | 0.60 | within the calibration lines' 0.51 to 1.02: to ground 1.521 / 0.921, coupling 2.893 / 1.728 fF (Magic / klayout-pex) |
| sg13g2_dfrbp_1 | NET5 | 1.808 | 1.374 | 0.76 | within the calibration lines' 0.51 to 1.02: to ground 0.413 / 0.340, coupling 1.396 / 1.034 fF (Magic / klayout-pex) |
| sg13g2_dfrbp_1 | NET6 | 1.578 | 0.997 | 0.63 | within the calibration lines' 0.51 to 1.02: to ground 0.087 / 0.070, coupling 1.491 / 0.927 fF (Magic / klayout-pex) |
| sg13g2_dfrbp_1 | RESET_B | 3.060 | 2.165 | 0.71 | within the calibration lines' 0.51 to 1.02: to ground 0.497 / 0.425, coupling 2.563 / 1.739 fF (Magic / klayout-pex) |
| sg13g2_dfrbp_1 | VDD | 4.258 | 3.170 | 0.74 | within the calibration lines' 0.51 to 1.02: to ground 0.550 / 0.610, coupling 3.708 / 2.560 fF (Magic / klayout-pex) |

## Every net

### kp_plat_x1

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| D | 0.090 + 0.244 = 0.335 | 0.078 + 0.175 = 0.253 | 0.76 |
| DB | 0.083 + 0.133 = 0.216 | 0.067 + 0.108 = 0.174 | 0.81 |
| FOOT | 0.345 + 0.238 = 0.583 | 0.230 + 0.168 = 0.397 | 0.68 |
| P | 0.240 + 0.113 = 0.352 | 0.202 + 0.112 = 0.314 | 0.89 |
| Q | 0.392 + 1.255 = 1.647 | 0.311 + 0.869 = 1.180 | 0.72 |
| QB | 0.363 + 1.181 = 1.544 | 0.294 + 0.849 = 1.143 | 0.74 |
| VDD | 0.212 + 0.833 = 1.046 | 0.217 + 0.721 = 0.938 | 0.90 |

### kp_plat_x2

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| D | 0.194 + 0.275 = 0.469 | 0.171 + 0.260 = 0.431 | 0.92 |
| DB | 0.170 + 0.265 = 0.435 | 0.149 + 0.237 = 0.386 | 0.89 |
| FOOT | 0.802 + 0.571 = 1.373 | 0.543 + 0.434 = 0.978 | 0.71 |
| P | 0.329 + 0.396 = 0.724 | 0.284 + 0.348 = 0.632 | 0.87 |
| Q | 0.364 + 1.448 = 1.812 | 0.274 + 1.069 = 1.343 | 0.74 |
| QB | 0.395 + 1.477 = 1.872 | 0.303 + 1.061 = 1.364 | 0.73 |
| VDD | 0.243 + 1.188 = 1.431 | 0.256 + 1.039 = 1.295 | 0.90 |

### kp_tlat_x1

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| D | 0.071 + 0.292 = 0.363 | 0.061 + 0.207 = 0.269 | 0.74 |
| DB | 0.084 + 0.483 = 0.567 | 0.070 + 0.371 = 0.441 | 0.78 |
| FOOT | 0.336 + 0.293 = 0.629 | 0.221 + 0.198 = 0.419 | 0.67 |
| P | 0.163 + 0.296 = 0.459 | 0.141 + 0.214 = 0.355 | 0.77 |
| Q | 0.251 + 0.260 = 0.511 | 0.205 + 0.193 = 0.398 | 0.78 |
| QB | 0.223 + 0.242 = 0.465 | 0.176 + 0.177 = 0.353 | 0.76 |
| QB_INT | 0.448 + 1.469 = 1.918 | 0.359 + 1.088 = 1.447 | 0.75 |
| Q_INT | 0.413 + 1.057 = 1.469 | 0.324 + 0.802 = 1.126 | 0.77 |
| VDD | 0.202 + 1.295 = 1.498 | 0.229 + 1.079 = 1.308 | 0.87 |

### kp_cpg_n

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| CLK | 0.268 + 0.818 = 1.086 | 0.236 + 0.679 = 0.915 | 0.84 |
| CLKDN | 0.381 + 1.164 = 1.545 | 0.292 + 0.798 = 1.090 | 0.71 |
| DLY1 | 0.368 + 1.016 = 1.384 | 0.300 + 0.714 = 1.014 | 0.73 |
| DLY2 | 0.349 + 0.643 = 0.992 | 0.303 + 0.507 = 0.810 | 0.82 |
| NAND_M | 0.003 + 0.014 = 0.017 | 0.003 + 0.015 = 0.018 | 1.04 |
| P | 0.389 + 0.807 = 1.196 | 0.257 + 0.576 = 0.833 | 0.70 |
| PB | 0.468 + 1.293 = 1.760 | 0.369 + 0.993 = 1.362 | 0.77 |
| VDD | 0.249 + 1.941 = 2.190 | 0.306 + 1.524 = 1.830 | 0.84 |

### kp_cpg_w

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| CLK | 0.295 + 0.866 = 1.161 | 0.258 + 0.706 = 0.963 | 0.83 |
| CLKDN | 0.266 + 1.393 = 1.659 | 0.203 + 0.915 = 1.118 | 0.67 |
| DLY1 | 0.360 + 1.416 = 1.776 | 0.305 + 0.958 = 1.263 | 0.71 |
| DLY2 | 0.422 + 0.725 = 1.148 | 0.354 + 0.548 = 0.902 | 0.79 |
| NAND_M | 0.003 + 0.014 = 0.016 | 0.003 + 0.014 = 0.017 | 1.04 |
| P | 0.389 + 0.802 = 1.191 | 0.257 + 0.572 = 0.829 | 0.70 |
| PB | 0.468 + 1.275 = 1.742 | 0.369 + 0.979 = 1.348 | 0.77 |
| VDD | 0.250 + 2.096 = 2.346 | 0.317 + 1.666 = 1.983 | 0.85 |

### kp_pdly

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| A | 0.259 + 0.484 = 0.743 | 0.236 + 0.392 = 0.628 | 0.85 |
| DLY1 | 0.489 + 0.724 = 1.213 | 0.409 + 0.574 = 0.983 | 0.81 |
| DLY2 | 0.257 + 0.832 = 1.089 | 0.215 + 0.592 = 0.807 | 0.74 |
| VDD | 0.175 + 1.181 = 1.355 | 0.217 + 0.975 = 1.192 | 0.88 |
| Y | 0.221 + 0.264 = 0.484 | 0.174 + 0.178 = 0.352 | 0.73 |
| YB | 0.270 + 0.815 = 1.085 | 0.209 + 0.553 = 0.762 | 0.70 |

### kp_tspc_div2_x1

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| CLK | 0.245 + 0.613 = 0.858 | 0.208 + 0.562 = 0.770 | 0.90 |
| Q | 0.331 + 0.855 = 1.185 | 0.270 + 0.612 = 0.883 | 0.74 |
| QB | 0.252 + 0.287 = 0.540 | 0.206 + 0.199 = 0.404 | 0.75 |
| QBI | 0.480 + 1.753 = 2.234 | 0.404 + 1.267 = 1.671 | 0.75 |
| S1P | 0.000 + 0.020 = 0.020 | 0.000 + 0.020 = 0.020 | 1.03 |
| S2N | 0.009 + 0.014 = 0.023 | 0.010 + 0.015 = 0.025 | 1.09 |
| S3N | 0.009 + 0.014 = 0.023 | 0.010 + 0.016 = 0.026 | 1.10 |
| STG1 | 0.366 + 0.730 = 1.096 | 0.284 + 0.508 = 0.792 | 0.72 |
| STG2 | 0.289 + 0.872 = 1.161 | 0.219 + 0.653 = 0.872 | 0.75 |
| VDD | 0.222 + 1.616 = 1.838 | 0.256 + 1.295 = 1.551 | 0.84 |

### kp_tspc_div2_x2

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| CLK | 0.238 + 0.720 = 0.958 | 0.208 + 0.606 = 0.814 | 0.85 |
| Q | 0.384 + 1.858 = 2.242 | 0.302 + 1.255 = 1.557 | 0.69 |
| QB | 0.235 + 0.589 = 0.824 | 0.159 + 0.390 = 0.549 | 0.67 |
| QBI | 0.581 + 2.553 = 3.134 | 0.501 + 1.808 = 2.309 | 0.74 |
| S1P | 0.000 + 0.019 = 0.019 | 0.000 + 0.021 = 0.021 | 1.07 |
| S2N | 0.009 + 0.016 = 0.025 | 0.010 + 0.018 = 0.027 | 1.10 |
| S3N | 0.260 + 0.228 = 0.488 | 0.176 + 0.156 = 0.333 | 0.68 |
| STG1 | 0.474 + 1.072 = 1.546 | 0.362 + 0.675 = 1.037 | 0.67 |
| STG2 | 0.408 + 1.104 = 1.511 | 0.328 + 0.828 = 1.156 | 0.76 |
| VDD | 0.228 + 2.020 = 2.248 | 0.290 + 1.577 = 1.867 | 0.83 |

### kp_tspc_div2r_x1

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| CLK | 0.214 + 0.894 = 1.108 | 0.186 + 0.708 = 0.894 | 0.81 |
| Q | 0.337 + 1.102 = 1.438 | 0.281 + 0.730 = 1.011 | 0.70 |
| QB | 0.206 + 0.691 = 0.897 | 0.156 + 0.421 = 0.577 | 0.64 |
| QBI | 0.504 + 2.055 = 2.560 | 0.396 + 1.467 = 1.863 | 0.73 |
| RN | 0.110 + 0.398 = 0.507 | 0.094 + 0.306 = 0.400 | 0.79 |
| S1P | 0.000 + 0.021 = 0.021 | 0.000 + 0.023 = 0.023 | 1.08 |
| S2N | 0.009 + 0.015 = 0.024 | 0.009 + 0.016 = 0.026 | 1.07 |
| S3N | 0.001 + 0.019 = 0.020 | 0.001 + 0.020 = 0.021 | 1.04 |
| S3R | 0.008 + 0.012 = 0.020 | 0.008 + 0.013 = 0.021 | 1.05 |
| STG1 | 0.365 + 0.703 = 1.068 | 0.279 + 0.466 = 0.745 | 0.70 |
| STG2 | 0.204 + 1.335 = 1.539 | 0.163 + 0.871 = 1.034 | 0.67 |
| VDD | 0.242 + 1.777 = 2.019 | 0.289 + 1.408 = 1.697 | 0.84 |

### kp_tspc_div2r_x2

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| CLK | 0.328 + 1.814 = 2.142 | 0.291 + 1.326 = 1.617 | 0.75 |
| Q | 0.511 + 1.355 = 1.866 | 0.392 + 1.008 = 1.400 | 0.75 |
| QB | 0.184 + 0.684 = 0.869 | 0.115 + 0.461 = 0.576 | 0.66 |
| QBI | 0.683 + 2.461 = 3.144 | 0.559 + 1.783 = 2.342 | 0.74 |
| RN | 0.160 + 0.552 = 0.712 | 0.141 + 0.434 = 0.575 | 0.81 |
| S1P | 0.000 + 0.022 = 0.022 | 0.000 + 0.023 = 0.023 | 1.03 |
| S2N | 0.003 + 0.018 = 0.021 | 0.004 + 0.017 = 0.020 | 0.97 |
| S3N | 0.319 + 1.156 = 1.475 | 0.219 + 0.727 = 0.946 | 0.64 |
| S3R | 0.303 + 0.224 = 0.527 | 0.195 + 0.157 = 0.352 | 0.67 |
| STG1 | 0.434 + 1.013 = 1.447 | 0.330 + 0.764 = 1.094 | 0.76 |
| STG2 | 0.218 + 1.409 = 1.627 | 0.176 + 1.017 = 1.193 | 0.73 |
| VDD | 0.309 + 2.550 = 2.859 | 0.368 + 2.016 = 2.384 | 0.83 |

### kp_tspc_div23

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| A_NM | 0.285 + 0.441 = 0.725 | 0.178 + 0.279 = 0.457 | 0.63 |
| A_PM | 0.000 + 0.026 = 0.026 | 0.000 + 0.028 = 0.028 | 1.09 |
| A_PU | 0.049 + 0.464 = 0.512 | 0.039 + 0.301 = 0.340 | 0.66 |
| A_S1 | 0.287 + 1.003 = 1.290 | 0.217 + 0.622 = 0.839 | 0.65 |
| A_S2 | 0.185 + 1.467 = 1.652 | 0.143 + 0.936 = 1.080 | 0.65 |
| A_S2N | 0.009 + 0.017 = 0.026 | 0.009 + 0.017 = 0.027 | 1.03 |
| A_S3N | 0.009 + 0.018 = 0.027 | 0.009 + 0.020 = 0.029 | 1.08 |
| B_PU | 0.000 + 0.022 = 0.022 | 0.000 + 0.023 = 0.023 | 1.08 |
| B_S1 | 0.325 + 0.950 = 1.275 | 0.262 + 0.601 = 0.864 | 0.68 |
| B_S2 | 0.313 + 1.197 = 1.510 | 0.244 + 0.809 = 1.053 | 0.70 |
| B_S2N | 0.009 + 0.014 = 0.023 | 0.009 + 0.016 = 0.025 | 1.08 |
| B_S3N | 0.009 + 0.015 = 0.024 | 0.009 + 0.016 = 0.026 | 1.09 |
| CLK | 0.563 + 3.093 = 3.656 | 0.458 + 2.138 = 2.597 | 0.71 |
| MC | 0.121 + 0.590 = 0.712 | 0.108 + 0.423 = 0.531 | 0.75 |
| MCB | 0.296 + 1.010 = 1.305 | 0.240 + 0.709 = 0.948 | 0.73 |
| Q | 0.216 + 0.326 = 0.542 | 0.169 + 0.216 = 0.385 | 0.71 |
| Q1 | 0.275 + 2.060 = 2.335 | 0.221 + 1.305 = 1.526 | 0.65 |
| QB1 | 0.493 + 1.782 = 2.276 | 0.405 + 1.243 = 1.648 | 0.72 |
| QB2 | 0.413 + 3.214 = 3.627 | 0.358 + 2.132 = 2.491 | 0.69 |
| VDD | 0.379 + 3.439 = 3.818 | 0.470 + 2.704 = 3.174 | 0.83 |

### kp_cntbit

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| CI | 0.194 + 1.665 = 1.860 | 0.178 + 1.164 = 1.342 | 0.72 |
| CIB | 0.335 + 1.986 = 2.321 | 0.283 + 1.335 = 1.618 | 0.70 |
| CLK | 0.256 + 1.463 = 1.719 | 0.220 + 1.032 = 1.253 | 0.73 |
| CO | 0.279 + 0.516 = 0.794 | 0.205 + 0.356 = 0.561 | 0.71 |
| COM | 0.000 + 0.023 = 0.023 | 0.000 + 0.023 = 0.023 | 1.01 |
| PU | 0.045 + 0.588 = 0.634 | 0.039 + 0.382 = 0.420 | 0.66 |
| Q | 0.309 + 1.545 = 1.854 | 0.237 + 1.046 = 1.283 | 0.69 |
| QBI | 0.882 + 2.721 = 3.602 | 0.754 + 1.866 = 2.620 | 0.73 |
| RN | 0.175 + 0.194 = 0.369 | 0.147 + 0.178 = 0.325 | 0.88 |
| S2N | 0.009 + 0.017 = 0.026 | 0.010 + 0.019 = 0.028 | 1.08 |
| S3N | 0.007 + 0.012 = 0.019 | 0.008 + 0.012 = 0.020 | 1.00 |
| S3R | 0.009 + 0.007 = 0.016 | 0.009 + 0.008 = 0.017 | 1.08 |
| STG1 | 0.282 + 1.258 = 1.540 | 0.202 + 0.848 = 1.050 | 0.68 |
| STG2 | 0.224 + 1.317 = 1.540 | 0.168 + 0.865 = 1.032 | 0.67 |
| VDD | 0.330 + 2.843 = 3.173 | 0.401 + 2.201 = 2.602 | 0.82 |
| XA | 0.000 + 0.031 = 0.031 | 0.000 + 0.032 = 0.032 | 1.03 |
| XB | 0.000 + 0.028 = 0.028 | 0.000 + 0.029 = 0.029 | 1.02 |
| XC | 0.194 + 0.116 = 0.310 | 0.113 + 0.079 = 0.192 | 0.62 |
| XD | 0.002 + 0.011 = 0.013 | 0.002 + 0.010 = 0.013 | 0.96 |

### sg13g2_dlhq_1

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| D | 0.168 + 0.327 = 0.495 | 0.142 + 0.235 = 0.377 | 0.76 |
| DB | 0.223 + 0.877 = 1.100 | 0.174 + 0.579 = 0.754 | 0.68 |
| GATE | 0.064 + 0.367 = 0.430 | 0.046 + 0.275 = 0.321 | 0.75 |
| GATE_B | 0.168 + 2.297 = 2.465 | 0.130 + 1.480 = 1.610 | 0.65 |
| GATE_BB | 0.093 + 1.631 = 1.724 | 0.074 + 1.034 = 1.108 | 0.64 |
| NET4 | 0.002 + 0.657 = 0.659 | 0.001 + 0.405 = 0.406 | 0.62 |
| NET7 | 0.271 + 1.010 = 1.281 | 0.165 + 0.597 = 0.763 | 0.60 |
| NET8 | 0.001 + 0.727 = 0.727 | 0.001 + 0.441 = 0.442 | 0.61 |
| NET9 | 0.000 + 0.009 = 0.009 | 0.000 + 0.009 = 0.009 | 1.04 |
| Q | 0.125 + 0.481 = 0.606 | 0.110 + 0.290 = 0.399 | 0.66 |
| QINT | 0.150 + 1.468 = 1.618 | 0.118 + 0.937 = 1.055 | 0.65 |
| QINT_B | 0.985 + 1.707 = 2.692 | 0.626 + 1.136 = 1.762 | 0.65 |
| VDD | 0.355 + 1.950 = 2.305 | 0.385 + 1.365 = 1.750 | 0.76 |

### sg13g2_dfrbp_1

| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total | klayout-pex / Magic |
|---|---|---|---|
| CLK | 0.069 + 0.366 = 0.435 | 0.052 + 0.267 = 0.319 | 0.73 |
| CLKNEG | 0.475 + 1.428 = 1.903 | 0.400 + 1.047 = 1.447 | 0.76 |
| CLKPOS | 0.201 + 1.989 = 2.190 | 0.170 + 1.290 = 1.459 | 0.67 |
| D | 0.151 + 0.408 = 0.558 | 0.138 + 0.268 = 0.406 | 0.73 |
| DB | 0.193 + 2.736 = 2.929 | 0.135 + 1.624 = 1.759 | 0.60 |
| NET1 | 0.271 + 0.693 = 0.964 | 0.186 + 0.495 = 0.681 | 0.71 |
| NET10 | 0.000 + 0.007 = 0.008 | 0.000 + 0.007 = 0.007 | 0.98 |
| NET11 | 0.003 + 0.004 = 0.007 | 0.003 + 0.004 = 0.008 | 1.01 |
| NET12 | 0.095 + 0.748 = 0.843 | 0.059 + 0.425 = 0.484 | 0.57 |
| NET2 | 0.250 + 0.706 = 0.955 | 0.183 + 0.489 = 0.672 | 0.70 |
| NET3 | 0.000 + 0.015 = 0.015 | 0.000 + 0.016 = 0.016 | 1.03 |
| NET4 | 1.521 + 2.893 = 4.414 | 0.921 + 1.728 = 2.649 | 0.60 |
| NET5 | 0.413 + 1.396 = 1.808 | 0.340 + 1.034 = 1.374 | 0.76 |
| NET6 | 0.087 + 1.491 = 1.578 | 0.070 + 0.927 = 0.997 | 0.63 |
| NET7 | 0.000 + 0.011 = 0.011 | 0.000 + 0.012 = 0.012 | 1.05 |
| NET8 | 0.000 + 0.006 = 0.006 | 0.000 + 0.005 = 0.005 | 0.86 |
| NET9 | 0.037 + 0.910 = 0.947 | 0.038 + 0.501 = 0.539 | 0.57 |
| Q | 0.241 + 0.340 = 0.580 | 0.174 + 0.220 = 0.394 | 0.68 |
| Q_N | 0.085 + 0.500 = 0.585 | 0.053 + 0.304 = 0.358 | 0.61 |
| RESET_B | 0.497 + 2.563 = 3.060 | 0.425 + 1.739 = 2.165 | 0.71 |
| VDD | 0.550 + 3.708 = 4.258 | 0.610 + 2.560 = 3.170 | 0.74 |
