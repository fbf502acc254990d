* SNICA core, modulator and first stage
.subckt core vdd vss det trim p1 p1b p2 p2b ib outp outn
xmod vdd vss det trim p1 p1b p2 p2b inp inn modulator
xa1 vdd vss inp inn outp outn ib cm cm first_stage
.ends core
