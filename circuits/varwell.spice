.subckt varwell wellp welln vtune
* SPREADING RESISTANCE OF THE VARACTOR WELLS
* The kit's model has no n-well path, Magic extracts capacitance only and the kit has no n-well
* resistor device, so this part of the drawn varactor is modelled here, outside the drawn core.
* Each finger reaches a tap from both ends over 0.34 um of spacing and half its width,
* distributed, on a 1.05 um pitch: 0.24 squares of n-well for each of the 150 fingers of a side,
* at the corner's sheet resistance and temperature coefficients.
RWP wellp vtune {sw_rnw * 0.241 / 150} tc1=1.483e-3 tc2=7.824e-6
RWN welln vtune {sw_rnw * 0.241 / 150} tc1=1.483e-3 tc2=7.824e-6
.ends varwell
