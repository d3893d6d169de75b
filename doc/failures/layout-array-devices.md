# layout: kit generator and well traps in the DAC array

## 1 Failures

Three problems were met while the array was drawn:
- The kit's Magic generator for a 0.3 um wide sg13_lv_pmos gave a device whose gate contact sits too close to the source and drain metal, and the kit's KLayout deck reported M1.b and M1.d on every switch of every unit.
- Magic writes nBuLay over every n-well that holds an n-tap. In the GDS read back for extraction, an n-well narrower than about 2.3 um under that layer was taken as a pnp device, so the 15 driver PMOS of the code bits were extracted as pnps.
- With the guard ring of the rppd generator, EXTBlock drawn over the resistor also covered the ring's contacts, and the deck reported Rppd.c 332 times.

## 2 Fixes

The transistors of the unit cell and of the code drivers are painted directly by the layout script, with the gate contact placed off the diffusion. The wells of the driver PMOS are 2.6 um tall. The mirror's rppd resistors are generated without a guard ring, and the array's substrate ring serves as their tie.

## 3 Result

`make layout lvs` reports no violation of the kit's deck or of the project's own rules, and the layout matches the schematic.
