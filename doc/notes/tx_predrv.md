# tx_predrv design notes

## Delay and overlap of the first taper

The first pre-driver used an aoi21 and a nor2 on din followed by two inverters. In the tx_predrv bench at tt, din to pu_on_b and pd_on took 236 ps and the two sides overlapped by 34 ps, because the aoi21 pull-up stack was slow and the stage efforts were uneven. The pull-up side was rebuilt as nand2, nand2 and an inverter, and the pull-down side as an inverter, nand2 and an inverter. The last stages are skewed so that each side turns on after the other has let go. The bench then gave 194 ps at ss with no overlap.

## Pad diodes in the pre-driver bench

With io_esd on the pad, the tx_predrv bench stopped at about 0.05 ps with "timestep too small" at tt. The pad is loaded by a 200 fF capacitor and 50 ohm to vddq instead, which is enough to see the driver switch.

## Mode edges read as data edges

The first version of tx_measure took the first output edge after a mode pin moved, which at ss was a din edge of the old mode and gave a mode delay of -303 ps. The measurement now waits for an edge towards the level of the new mode.

## Both sides on from power-up

The drive and odt_b flip-flops have no reset, and nothing stopped them from holding drive high with odt_b low, a pair that the decode never sends. In that state pu_on_b is low through the odt path while pd_on follows din, so until clk800 loads a decoded mode the driver can join VDDQ to ground through both leg sets. The first crossed-corner run at ss, 1.71 V and 0 °C found this state from its operating point (predrv_overlap_ps 1308.5). The tx_predrv testbench now starts both slaves in that pair with .ic, so every corner checks it. With the unchanged cell it gave predrv_overlap_ps 1245 at tt and 1308.5 at ss_cold.

A reset would add a port. The fix instead makes drive the nor2 of ft1 and gt1 in place of the inverter on ft1, so odt clears drive and the unused pair reads as odt, whatever the clock level. Nothing is added to the din path. Three versions were run on copies of the cell (signoff sim, schematic, tx_predrv testbench with the forced start).

| Version | Corner | predrv_delay_ps | predrv_overlap_ps | predrv_mode_delay_ps, min | predrv_mode_cut_ps |
|---|---|---|---|---|---|
| unchanged cell | tt | 153.9 | 1245 | 287.0, 183.6 | 87.4 |
| unchanged cell | ss_cold | 194.9 | 1308.5 | 369.1, 236.0 | 82.4 |
| 1: nor2 on ft1 and gt1, 8 um pfets in series | tt | 154.4 | 1.4 | 332.7, 225.5 | 61.7 |
| 1 | ss_cold | 195.3 | 2.4 | 428.8, 290.4 | 110.4 |
| 2: as 1, gated by an inverter on odt_b in place of gt1 | tt | 154.4 | 1.3 | 310.4, 189.3 | 81.7 |
| 2 | ss_cold | 195.3 | 2.4 | 399.7, 243.4 | 81.3 |
| 3: as 1, both slave pass gates 1.26/1.89 um | tt | 154.4 | 1.4 | 315.5, 211.5 | 57.9 |
| 3 | ss_cold | 195.3 | 2.5 | 405.3, 271.8 | 89.0 |

Version 1 loads gt1 with 8 um of pfet gate and ft1 with 4 um more, so the mode changes came 17 to 96 ps later, the change into odt most. Version 2 kept gt1 light but let odt_b rise one inverter ahead of drive on a change from odt to drive, and with din high pu_on_b rose for 177 ps at tt (the pull-up let go in the middle of a one). Version 3 is the fix. Its slave pass gates (xf9, xf10, xg9, xg10) are 1.5 times wider to carry the extra load, which recovers about a third of the delay that version 1 added. The mode changes still arrive 14 to 69 ps later than in the unchanged cell at ss_cold, and predrv_mode_cut_ps lies between 58 and 92 ps over the corners run. The wider pass gates also load fm1 and gm1, which eats into the 86 ps by which fm1 beat the master's closing edge at ss_cold. That margin was not measured again, but the mode change was still taken on its intended edge at ss_cold.

The other clock level was checked with a short deck of its own, not kept in the project: clk800 stopped high, both masters and both slaves forced to the same pair, the mode pins at off, 2 ns. The unchanged cell held pu_on_b at 0 V and pd_on at 1.8 V at tt. With the fix both outputs sat at 0 V (odt) at tt, ss_cold and ff_hot.

## Two dies in drive from power-up

With the nor2 above a die never turns on both of its own leg sets, but its flip-flops still power up in any legal mode and keep it until clk800 runs, so both dies could start in drive and fight through their legs. tx_predrv now takes the die's reset, rst_n. An inverter makes rst, which is a third input of the nor2 that forms drive (xf19 in series at the supply end of the stack, 16 um because its gate is static, and xf20), and rst_n is a second input of the nand2 that forms odt_b (xg17 in series with xg11, 4 um so that odt_b still falls nearly as fast, and xg18). While rst_n is low the outputs are off. Each slave's keeper then holds the off state, so after the release the outputs stay off until a clock edge loads the pins. gt1 carries no new gate, which keeps the mode changes where they were.

The tx_predrv testbench starts both slaves in the drive-with-odt pair as before, which reads as odt, then pulses rst_n low from 0.2 to 0.7 ns while clk800 is stopped low. tx_measure reads the outputs at the end of the pulse and halfway from the release to the first clock edge (predrv_reset_checks, predrv_reset_errors). With a 0.84 um xg18 the outputs turned off about 0.36 ns after rst_n fell at tt, most of it odt_b rising through that one pfet; at 2 um they do so within the pulse at ss_cold too. Figures of the cell as it now stands, `signoff sim` of the testbench at each corner (schematic):

| Figure | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Budget |
|---|---|---|---|---|---|---|---|---|
| predrv_level_errors (of 78) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| predrv_reset_errors (of 2) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| predrv_delay_ps | 154.4 | 195.0 | 117.8 | 195.2 | 157.2 | 195.0 | 117.8 | 200 |
| predrv_overlap_ps | 1.4 | 0 | 2.7 | 2.5 | 0 | 0 | 2.7 | 30 |
| predrv_mode_delay_ps | 316.7 | 406.6 | 248.0 | 406.8 | 311.1 | 406.6 | 248.0 | none |
| predrv_mode_delay_min_ps | 213.3 | 284.5 | 160.0 | 274.4 | 209.9 | 284.5 | 160.0 | above 0 |
| predrv_mode_cut_ps | 56.1 | 93.6 | 71.7 | 90.5 | 62.4 | 93.6 | 71.7 | none |

Against the cell without the reset (the table of the crossed corners design notes) the mode changes arrive 1 to 3 ps later, from the series pfet on the rise of drive, and predrv_delay_ps moved by 0.1 ps at most.
