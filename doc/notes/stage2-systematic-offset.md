# Systematic offset of 5.3 mV at ff_hot after the stage 2 rework

## Symptom

After the stage 2 sink went to eight NBIAS units with an 80 kOhm source
resistor, `signoff run signoff/nevis_rail.toml` on the schematic gave an
output error of 5.28 mV at ff_hot, 1.98 V (vout_every_corner) and 1.97 mV at
tt, against 0.66 mV at tt before. Load regulation at ff_hot rose to 1.17 mV.

## Cause

n1 sits at VGS9 + I9 Rs, and the mirror load's diode node at the VGS of the
load device. With M9 a standard nfet_01v8 at half the load's current density,
n1 stood 0.16 V above the diode node at every corner. At ff_hot the n1-side
input device keeps only about 0.2 V of VSD, so A1 is low there and the
difference reaches the output as offset.

## Fix

M9 became an nfet_01v8_lvt of the same size. Its lower VT takes up the drop
across Rs. A DC run of single devices at 2 uA and 4 uA put n1 within +10,
+2 and -7 mV of the diode node at ss, tt and ff. The next `signoff run` gave
0.46 mV at tt, 0.61 mV at worst over the corners and 0.29 mV of load
regulation at ff_hot.
