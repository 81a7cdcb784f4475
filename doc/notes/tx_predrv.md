# tx_predrv design notes

## Delay and overlap of the first taper

The first pre-driver used an aoi21 and a nor2 on din followed by two inverters. In the tx_predrv bench at tt, din to pu_on_b and pd_on took 236 ps and the two sides overlapped by 34 ps, because the aoi21 pull-up stack was slow and the stage efforts were uneven. The pull-up side was rebuilt as nand2, nand2 and an inverter, and the pull-down side as an inverter, nand2 and an inverter. The last stages are skewed so that each side turns on after the other has let go. The bench then gave 194 ps at ss with no overlap.

## Pad diodes in the pre-driver bench

With io_esd on the pad, the tx_predrv bench stopped at about 0.05 ps with "timestep too small" at tt. The pad is loaded by a 200 fF capacitor and 50 ohm to vddq instead, which is enough to see the driver switch.

## Mode edges read as data edges

The first version of tx_measure took the first output edge after a mode pin moved, which at ss was a din edge of the old mode and gave a mode delay of -303 ps. The measurement now waits for an edge towards the level of the new mode.
