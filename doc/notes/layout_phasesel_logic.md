# phasesel_logic layout notes

## 1 Failures Met

The failures below were met while drawing phasesel_logic (layout/phasesel_logic.tcl), the control half of phasesel. Each was found by the kit's KLayout DRC deck, by the LVS match or by the capacitance of the extracted layout, all run through signoff on a configuration that holds phasesel_logic alone against M20 to M97 of phasesel.

### 1.1 Bottom ports shorted to VSS

In the first cut, the stubs of C0, C0B, C1, C2 and RSTB were drawn by the routine that joins a device contact to its track. That routine puts a Metal1 pad and a Via1 at the lower end of the Metal2 column, which for a stub lies inside the VSS rail. LVS reported all five ports shorted to the substrate net. The stubs now rise on Metal2 alone from the bottom edge and meet Metal1 only at their track.

### 1.2 Metal1 minimum area on narrow fingers

DRC found 25 violations of M1.d (0.09 um²), one on every signal contact of a 0.3 or 0.4 um finger. The via pad was 0.26 x 0.29 um, and the contact's own Metal1 on such a finger adds too little to reach the minimum. The pad now reaches 0.07 um further into the device, which makes it 0.26 x 0.36 um whatever the finger.

### 1.3 F4 coupled into out_q alone

The track assignment first put F4 on the track next to out_q, over the whole Q half. The extracted layout gave 3.75 fF between F4 and out_q against 0.13 fF between F4 and out_i, so the output edge would have reached one amplifier output only. The tracks were reassigned so that each output runs between two quiet nets (out_i between rst and IBIAS, out_q between pol_qb and pol_q), and IBIAS runs on beside out_i as far as out_q reaches. The extracted wiring capacitance is now 22.6 fF on out_i and 23.1 fF on out_q, and the largest coupling to a switching net is 0.71 fF (en_i) on out_i and 0.68 fF (en_q) on out_q.

### 1.4 Columns spanning the full cell height

The side ports reach up to 18 um, and the first floor plan hung the PMOS row from the VDD rail at the top. The channel between the rows was then 26 tracks tall, although 18 suffice, and every net with pins in both rows, the AND-OR merge node among them, ran an 11 um Metal2 or poly column. The PMOS row now sits right over an 18-track channel, which shortens those columns to 7.8 um, and the spare height lies between the ntap strip and the VDD rail, crossed only by the PMOS supply straps. The four ports above the channel (pol_ib, pol_q, pol_qb, IBIAS) reach their tracks through Metal2 jogs in the left margin.
