# Transconductor tails lost a fifth of their current with two fingers

The first jamgm_gm drew 82 uA and gave 345 uS at vt2 = vt3 = 0.326 V, where the single-finger trial had
given 105 uA and 400 uS. The only difference was ng = 2 on the 8 um tails: the kit's PSP models treat
each finger with its own edge and stress terms, and the shorter fingers carry less current at the same gate
voltage.

Fix: the tails are single 8 um fingers for now, which is what the VT targets of the bias generators were
computed for. When the cell is drawn, the tails are folded again and the generators retuned from the
extracted netlist.
