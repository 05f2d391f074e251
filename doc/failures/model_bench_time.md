# Model bench too slow for the CI budget

The model bench took 283 to 404 s a sample under full load in the CI run of commit 21ccc6b, and the planted array fault, which reruns it on 16 samples two at a time, set the end of CI. Its block runs made 49 to 51 comparator decisions a sample (tt, samples 1 and 3), because every threshold was bisected to 5 uV from a bracket about 0.16 mV wide that often had to be widened, and the memory run bisected a reference threshold besides the two after +0.6 V and -0.6 V. The noise method loaded the comparator deck a second time, and Icarus spent three quarters of its run in a function and a loop of the array and comparator models.
Fix: thresholds bisected to 25 uV (the later one to 6.25 uV) from brackets that the search, the DC null and the first threshold give, ends decided only where no halving moved them, MEMORY from the two first inputs alone, the noise decision point in the same session and the model's sums written out. A run makes 20 decisions and takes 70 to 77 s (doc/model.md, section 8). A first cut that bracketed the later threshold by the first threshold's last 25 uV interval needed four later decisions in three of four samples, since the later threshold lies a few microvolts below the first and often fell in the interval below. Bracketing 25 uV either side of the first threshold costs two. With every threshold at 25 uV the later one moved 10 uV at ff_cold, and the model's code at +0.8906 V, which lies exactly on a code transition, went from 891 to 892 in the converter check. That code changed 3 uV from the earlier threshold, so the later threshold is now halved to 6.25 uV, one later decision more.
