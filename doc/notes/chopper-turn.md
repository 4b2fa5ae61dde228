# A turn of the chop sign moves v1

The controller turns the chop sign of both integrators in phase 1, at most once every eight cycles (about 20 times in a conversion at N = 256). While int1 holds in phase 1, its virtual grounds VGA and VGB float on Cf1, so any charge that the chopper moves at the turn stays on v1.

We found this while building the switch-charge bench int1_offset. Its first version took four steps at zero input with y = +1, -1, +1, -1 and turned the chop sign before every step. It read 238 uV of input-referred offset at tt without mismatch, and 252 uV with two turns, against 17 uV with the chop sign held. The turns fell where v1 sat at -0.75 V.

Scratch copies of the same bench at tt (schematic, `signoff sim`, 2026-12-20) turned the sign once, at a known v1, and read v1 just before and 80 ns after the turn:

| v1 at the turn | v1 moved by |
|---|---|
| 0 | -45 uV |
| -0.750 V | -244 uV |

The turn therefore moves v1 by a fixed part (the chopper's own charge, about -45 uV) and a part of about 2.7e-4 of v1, which makes |v1| larger. Both choppers turn at once from complementary control lines with 2 ns edges, so for a moment the straight and the crossed switches both conduct and tie the two OTA outputs, and the two OTA inputs, together. That overlap is the likely cause of the proportional part, but it has not been confirmed by a run without it.

## Effect

Referred to the input, the fixed part acts as a small offset and the proportional part as noise-like leakage that follows v1 at each turn. With about 20 turns and v1 within +-0.75 V, the proportional part adds a few microvolts at N = 256, well under the 400 uV offset limit. tm and conv, which run the controller's real chop sequence, include both parts.

## What the bench does now

int1_offset turns the sign once, between the two pairs of steps, at a point where v1 is back at zero. It reads the OTA offset from the difference of the two pairs, the switch charge from their sum, and the jump at the turn on its own (chop_turn_v1_uv, which is about twice the OTA offset with mismatch). A break-before-make drive of the choppers would remove the overlap. It was not tried.
