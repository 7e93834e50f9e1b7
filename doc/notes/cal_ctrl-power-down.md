# cal_ctrl power-down: a trim decision racing PD, and a partial result kept

PD clears the sequencer at once while the trim search's own registers (trim, result, bit_index and the valid flag) are cleared by RST_N alone, so that a wake keeps the trim. Two faults came with that split, one found by reading the RTL and one by the logic bench.

## A decision racing PD
### Cause
In the first version the search wrote trim and result from the SEARCH state itself. A PD rising on the edge of the last decision could clear the state while the registers took a half-written value, and valid could then stand beside a trim that no search had finished. No simulation had shown it.

### Fix
Each decision is taken on a `decide` flop, registered one cycle earlier in the RST_N-only group, with `dig_pipe` and `bit_index` in the same group. A PD after the last strobe lets the search finish on the next edge, and the wake keeps that trim. The logic bench has a case with PD on the last strobe.

## A partial result kept through PD
### Cause
With result out of the PD group, a search cut off by PD left its bits in result, and the old RTL never cleared result between searches. The bench did not see it at first, because every interrupted search ran against the same offset, so the stale bits were always right.

### Fix
ARM clears result, bit_index and trim when it starts. The bench now runs each interrupted search against the opposite offset, so a decision left over shows in the final trim.
