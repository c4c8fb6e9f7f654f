# Switch-gate duty moved with the corner

The first predriver was skewed low (NMOS twice the PMOS) so that its trip point sat under the buffer's self-bias level and the chain rested with the switch off. Its rise was slow against its fall, and how slow depended on the corner, so the duty at the switch gate was 47% at tt, 41% at ss_cold and 46% at ff_hot (duty bench, schematic), and output power at ss_cold fell to 3.4 dBm (main bench). The rest state no longer needs the skew, because the buffer itself rests 0.3 V above the predriver's trip point. The predriver is now balanced (PMOS twice the NMOS) and stage 1 was retrimmed, which gives 49 to 51% at tt, ss_cold and ff_hot in the duty bench.

Stage 1 was first trimmed to 53% duty at tt for output power, which put ss_hot and ss_cold at 56% and 55%, outside the 45 to 55% window that the start-up row asks of every cycle, so the start-up bench never counted the drive as settled there. With the stage-1 NMOS at 28 um the duty runs from 49.6% (ff) to 53.2% (ss_hot) in the duty bench, at the cost of 0.14 dB of output power at tt and 0.4 dB at ss_cold.
