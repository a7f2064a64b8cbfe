# comp: threshold memory on the StrongARM tail node

## Symptom

While the comparator bench was being made cheaper, a search that strobed every cycle in one transient found thresholds up to 7.5 mV away from the searches that start each trial from rest, with a strobe every 13 ns. With one every 50 ns six of eight thresholds moved by one 0.94 mV step, and only after about 1 us of rest did all but one agree (doc/notes/comp-bench_cost.md).

## Cause

The reset of comp_n and comp_p precharges OA, OB, XP and XN to VDDA, but not the tail node under the input pair. During a decision the tail is pulled to VSSA. After the strobe falls it recharges only through the input pair's subthreshold current. In hand runs of comp_n alone at 0.525 V, typical (runs s27/mem), it sat at 0.573 V at the operating point and, after a strobe, had reached 0.419, 0.457, 0.506 and 0.537 V after 13, 50, 300 and 1,000 ns. The next decision starts from that voltage, so the threshold depends on how long the comparator rested.

## Fix

Not built yet. The quantizer strobes every 81.4 ns (wide) or 325.5 ns (narrow), so the comparator rows, searched from the operating point, start from a tail voltage that the quantizer never gives them. A conditioning strobe one quantizer period before each trial would make the bench match operation. A tail precharge in the comparator would make the threshold independent of the rest time. The item stays open as comp_memory in signoff/pending.
