| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| X-port THD: Vx 1 MHz 0.8 Vpp differential sine, Vy +0.4 V | at most -45 | -59.155 | dBc | fast_hot | -61.129 | -59.155 | met on the schematic |
| Y-port THD: Vy 10 MHz 0.8 Vpp differential sine, Vx +0.4 V | at most -45 | -57.435 | dBc | slow_hot | -61.082 | -57.435 | met on the schematic |
| Scale factor K, untrimmed (nominal 1/V, within 8%) | at least 0.92, at most 1.08 | 0.9801 | 1/V | slow_hot | 0.9801 | 1.0184 | met on the schematic |
| Y-to-output -3 dB bandwidth, Vx at +0.4 V | at least 40 | 123.44 | MHz | slow_hot | 123.44 | 160.43 | met on the schematic |
| X-to-output -3 dB bandwidth, Vy at +0.4 V | at least 10 | 28.418 | MHz | slow_hot | 28.418 | 60.394 | met on the schematic |
| X feedthrough below full-scale product output: Vy 0, Vx 1 MHz 0.8 Vpp; worst of the mismatch run, untrimmed | at least 36 | 43.152 | dB | tt sample 23 | 43.152 | 65.808 | met on the schematic |
| Phase margin of the X transconductor's differential loop | at least 55 | 82.082 | deg | fast_cold | 82.082 | 85.864 | met on the schematic |
| Phase margin of the X transconductor's common-mode loop | at least 45 | 56.785 | deg | fast_cold | 56.785 | 74.273 | met on the schematic |
| Phase margin of the output common-mode loop | at least 45 | 79.247 | deg | slow_cold | 79.247 | 85.007 | met on the schematic |
| Phase margin of the bias loop (reference forced across rppd) | at least 45 | 70.482 | deg | fast_hot | 70.482 | 76.462 | met on the schematic |
| Supply power at 3.3 V, idle, from a transient | at most 18 | 14.388 | mW | tt | 14.388 | 14.388 | met on the schematic |
| Largest collector-emitter voltage of any npn in the multiplier over the full-scale DC grid | at most 1.5 | 1.2576 | V | slow_cold | 1.09 | 1.2576 | met on the schematic |
| Four-quadrant product: worst \|Vout - Vx*Vy*1/V\| over the 5x5 full-scale DC grid, share of full-scale output (0.25 V), typical alone | at most 3 | 0.19604 | %FS | tt | 0.19604 | 0.19604 | met on the schematic |
| Four-quadrant product: worst \|Vout - Vx*Vy*1/V\| over the 5x5 full-scale DC grid, share of full-scale output, every corner (K may be 8% off) | at most 10 | 2.0696 | %FS | slow_hot | 0.19604 | 2.0696 | met on the schematic |
| From all nodes at 0 V, a 1 us supply ramp, with the reference arriving with the supply and again 10 us late: worst time from the later of the two until the reference current and the output common mode hold within 1% of their final values | at most 20 | 1.5843 | us | slow_hot | 0.5485 | 1.5843 | met on the schematic |
| Real-number model against the transistors over a 5x5 DC grid of Vx and Vy, worst difference as a share of full-scale output, parameters from block runs at the same corner | at most 2 |  | %FS |  |  |  | not measured |
| Output dynamic range over 20 MHz, noise integrated from .noise (stretch) | at least 62 | 68.751 | dB | slow_hot | 68.751 | 70.208 | met on the schematic (stretch) |
| X-port THD, as x_thd (stretch) | at most -55 | -59.155 | dBc | fast_hot | -61.129 | -59.155 | met on the schematic (stretch) |
| X-port THD of a plain quad at the same currents, without the predistortion pair: the weakness that it mends | no limit | -32.011 | dBc | tt | -32.5 | -31.821 | measured on the schematic (stretch) |
