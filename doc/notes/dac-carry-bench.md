# DAC bench: the register's state at the operating point

The first carry runs started each code from the operating point and measured from the first falling edge. The register's slave latches are bistable, so the operating point picked a code of its own (code 255 in one run), and the first edge then made a full-scale step. With the committed bias the DAC's gate line took about 250 ns to recover from the drain steps of that edge, so a held code drifted by 0.7 LSB over the first 200 ns and the carry error depended on the run's length.

The bench now sets the slave latches (s1 of each flop) to the code with .ic and .nodeset, as the tuning bench does, and each run starts settled at its first code. A held code then reads the same to 0.1 nA in every window of a 1.3 us run, and the toggle run varies by 0.01 LSB between windows, so four cycles of settling and twelve of averaging are enough. The ramp starts at code 0 in the same way, and its DNL did not change (0.0305 LSB at tt before and after).

A run that fails leaves its mean unwritten. The means start at -1, and the bench prints no carry figure unless all nine are positive, so a lost run shows as a missing figure and not as an error of zero. Pass 4 of the self-test checks exactly that case.

Outside signoff, the decks need signoff's start-up lines (ng_nomodcheck in particular). Without them the bias's 20 um start-up pmos stops the ss_hot run with a BSIM4 parameter check error on Pclm.
