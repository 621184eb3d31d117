* Jamgm hard macro: analog front end and its power-up sequencer

.include jamgm_afe.spice

.subckt jamgm avdd dvdd vss en clk inp inn vcm outp outn ready
Xafe avdd vss en precharge hold inp inn vcm outp outn jamgm_afe
Xseq clk en precharge hold ready dvdd vss jamgm_seq
.ends jamgm
