# Output bits that the loop never fed back

## What failed

The first whole-modulator run at tt (schematic, `signoff sim signoff/sdm.toml modulator --corner tt`) converted the tone at -3.1 dBFS but gave 32.0 dB SNDR, with a flat in-band floor and no noise shaping below 1 MHz. The first run at ff_hot, with the comparator as merged later, gave 40.4 dB.

## Cause

The output was the quantizer's SR latch, read 0.9 T after each rising edge, while the DAC had two flip-flops taking q and qn on the falling edge. In a 1200-clock run at tt, 5 of 942 bits differed between the output and the DAC. In some periods the latch showed q = qn = 1 until the next precharge, so one flip-flop took a 1 and the other a 0, and the DAC gave no differential output for that period. Each such bit is an error that the loop never sees, so it lands in the output unshaped.

## Fix

Both DAC flip-flops take d, the second through an inverter, so the two outputs hold opposite bits whenever d has settled by the falling edge (only a decision still unresolved at that edge could split them), and dn only loads a matching inverter. The DAC cell has a new output q, the retimed bit that its switches hold, and the top level's out is that pin. The bitstream is then the DAC's own sequence by construction.
