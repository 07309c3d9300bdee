# Stage 2 layout, failures of the first draw

Stage 2's class-A devices were checked alone with a driver that draws the
block as its own top cell and labels its ports, and an analog configuration
of that cell whose schematic holds stage 2 without Rd and Cd (`signoff run`,
or `signoff extract` for the match alone). Both failures below were met on
the way. All figures come from the extracted layout.

## 1 Snake resistor extracted short

### Symptom

`signoff extract` on the block failed with "xrs is res_high_po W=0.69 L=168
in the schematic and W=0.69 L=166.05 in the layout".

### Cause

Rs is one snake from the kit's generator, 16 legs of 10.5 um (nx 16, snake
1). Magic counts the bends as fewer squares than the legs' sum, so 15 bends
lost 1.95 um, which is 1.16 % and outside LVS's 1 %. A test cell of 8 legs
of 21 um extracted at 167.73 um, so the loss is not a fixed amount a bend.

### Fix

The legs are drawn 10.62 um long, and the snake extracts at 167.97 um. It
stays one device with two heads, as in the schematic, where series units
would have added one head each.

## 2 Terminal beside a same-net wire

### Symptom

`signoff run` gave one m1.2 error in the KLayout deck and four met1.2 errors
in Magic's full rules at (39.1, 10.85).

### Cause

The right VIN terminal's via sat on the well tap 0.075 um from the pull-up's
source strip, which runs up into the same tap. Both are VIN, but spacing is
checked between the shapes all the same.

### Fix

The terminal moved onto the source strip, so the via's metal 1 overlaps it.
