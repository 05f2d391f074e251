# Converter runs out of memory with the four corners at once

In the clean-clone CI run of commit fc11aed the converter bench ran its three groups of DC inputs as three ngspice processes for each of the four corners, twelve at once beside the trim runs. Each converter process holds about 2.1 GB (0.9 GB of it the kit-cell logic, the rest the models and the analog blocks, measured with /usr/bin/time on a 50 ns run), so the machine's 24 GB ran out and the kernel killed one ss_hot process, which left converter_corners without a value.
Fix: the bench runs at most two of its groups at once (pon_trim/converter.py), so the four corners hold at most eight processes, about 17 GB.
