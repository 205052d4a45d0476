# Twisted-ring divider locking up outside its count

## What failed

The divider is a twisted-ring (Johnson) counter whose loop length is set by N, and it has no reset. Before any transistor work we enumerated all 2048 states of its 11 stages in a small bit-level model (a private script, not kept in the project). With the plain inverted feedback, every N from 12 to 20 had other closed cycles besides the wanted one, so a divider that powered up in one of them would divide by the wrong ratio for ever.

## Cause

A twisted ring shifts its pattern without ever changing the number of 0-to-1 boundaries in it. A state with more than one run of ones keeps them all, and its cycle never meets the valid count.

## Fix

Stage 8 takes d8 = q7 | q8 & (q4 | q6) in place of q7. On every state of the valid count this equals q7, so the count is unchanged, and the same enumeration shows every other state reaching the count within 29 input cycles for every N from 12 to 20, odd ones included. We searched all three-input replacements for one stage first and none worked, so the gate has four inputs. The divider bench starts from the operating point with no initial condition and allows 32 cycles before its first measurement. It has not been started from deliberately bad states at transistor level.
