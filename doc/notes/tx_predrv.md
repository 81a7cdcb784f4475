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
