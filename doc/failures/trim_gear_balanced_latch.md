# Latch held balanced by long Gear steps

Once every trim decision was made one clock period after a first evaluation, the trim bench's transient grew from 2.5 ns to 65 ns, and a 20 ps largest step throughout took 15 to 23 s a decision. Gear integration with a 0.5 ns largest step gave the thresholds of the 20 ps runs within 10 uV on the comparator without the equaliser (tt and ss_cold, samples 1 and 2, extracted). On the comparator with the equaliser the same setting left sp and sn at 0.80 V for 6.8 ns after the edge at an input 5 uV from the threshold (tt, sample 1, extracted), and the run stopped with the latch undecided. After the edge's breakpoint the step had grown back to 130 to 400 ps within the evaluation, and Gear integration with steps well beyond the regeneration time constant damps the regeneration. With sp and sn stalled between the rails the equaliser also shorted the latch inputs.
Fix: the latch clock is a PWL source with a corner every 50 ps for 6.8 ns after the rising edge of the evaluation that counts, which holds the step below 27 ps there. The same input then decides within 0.5 ns, and the thresholds agree with the 20 ps runs with the trapezoidal rule.
