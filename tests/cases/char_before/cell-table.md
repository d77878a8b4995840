| cell | transistors | width in sites | after extraction, tt / ss | layout |
|---|---|---|---|---|
| [`kp_plat_x1`](docs/datasheets/kp_plat_x1.md) | 7 | 8 (3.84 um) | min pulse high 230 / 363 ps; setup 207 / 307 ps | ![kp_plat_x1](docs/img/cells/kp_plat_x1.png) |
| [`kp_plat_x2`](docs/datasheets/kp_plat_x2.md) | 7 | 12 (5.76 um) | min pulse high 212 / 332 ps; setup 159 / 224 ps | ![kp_plat_x2](docs/img/cells/kp_plat_x2.png) |
| [`kp_tlat_x1`](docs/datasheets/kp_tlat_x1.md) | 11 | 10 (4.8 um) | min pulse high 137 / 199 ps; setup 179 / 254 ps | ![kp_tlat_x1](docs/img/cells/kp_tlat_x1.png) |
| [`kp_cpg_n`](docs/datasheets/kp_cpg_n.md) | 12 | 13 (6.24 um) | pulse width 261 / 428 ps | ![kp_cpg_n](docs/img/cells/kp_cpg_n.png) |
| [`kp_cpg_w`](docs/datasheets/kp_cpg_w.md) | 12 | 14 (6.72 um) | pulse width 432 / 719 ps | ![kp_cpg_w](docs/img/cells/kp_cpg_w.png) |
| [`kp_pdly`](docs/datasheets/kp_pdly.md) | 8 | 9 (4.32 um) | delay 583 / 962 ps | ![kp_pdly](docs/img/cells/kp_pdly.png) |
| [`kp_tspc_div2_x1`](docs/datasheets/kp_tspc_div2_x1.md) | 13 | 11 (5.28 um) | fmax 4.72 / 2.94 GHz | ![kp_tspc_div2_x1](docs/img/cells/kp_tspc_div2_x1.png) |
| [`kp_tspc_div2_x2`](docs/datasheets/kp_tspc_div2_x2.md) | 13 | 13 (6.24 um) | fmax 4.66 / 2.94 GHz | ![kp_tspc_div2_x2](docs/img/cells/kp_tspc_div2_x2.png) |
| [`kp_tspc_div2r_x1`](docs/datasheets/kp_tspc_div2r_x1.md) | 15 | 12 (5.76 um) | fmax 4.55 / 2.81 GHz | ![kp_tspc_div2r_x1](docs/img/cells/kp_tspc_div2r_x1.png) |
| [`kp_tspc_div2r_x2`](docs/datasheets/kp_tspc_div2r_x2.md) | 15 | 17 (8.16 um) | fmax 4.57 / 2.85 GHz | ![kp_tspc_div2r_x2](docs/img/cells/kp_tspc_div2r_x2.png) |
| [`kp_tspc_div23`](docs/datasheets/kp_tspc_div23.md) | 28 | 23 (11.04 um) | fmax 4.05 / 2.53 GHz | ![kp_tspc_div23](docs/img/cells/kp_tspc_div23.png) |
| [`kp_cntbit`](docs/datasheets/kp_cntbit.md) | 25 | 19 (9.12 um) | fmax 4.12 / 2.54 GHz | ![kp_cntbit](docs/img/cells/kp_cntbit.png) |
