# Controller bench failures

Figures in these notes come from the logic bench (`tools/logic_bench.py model/params/tt.txt`), the controller with the channel model in Verilator.

## Warm-up at 100 kHz with delay 1

Before the controller's warm-up fix the first 100 kHz frame with delay 1 started its reset period 66 clk cycles after reset instead of 259, after a single 400 kHz period. The first period tick came on the first clk edge while the search was still idle, and the rate select kept the fast rate for that case. The same run showed a first Tx high phase of 31 clk cycles at every setting. The controller now starts its phase counter so that the first clk edge gives a whole first period, and keeps the fast rate at an idle search only with `cal_en` high. Every warm-up case now shows one whole period at the first frame's rate.

## Search one code low at 73 fF

The first one-vote sweep kept code a15 at 73 fF of baseline, where the rounded baseline with the model's weights gave a16, 0.18 fF above the threshold. The model holds its integrator lead branch through reset and hold, so each calibration step carries about 0.3 % of the change in output since the step before, and the trial of code 16 right after the sign step read 0.24 fF low. The controller decided correctly on what the model showed it. The bench now reads this memory from the model together with the weights and accepts either neighbouring code within that margin of a threshold.
