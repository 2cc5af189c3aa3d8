# Logic Bench: Sensor Steps Beyond the Converter's Swing

## 1 Problem

Once the model took its slew rate and its Gp current during slewing from
the block decks, the self-checking bench failed 15 checks. Each was OUT
moving by 0.134 mV while VALID was high, against a margin of 0.1 mV, at
CF = 2, C0 = 21 and SNS = 8 pF. The bench's sensor steps went up to 8 pF,
although its comment kept them inside the swing at CF = 2. There the
sensor's converter must step by VREF*Cx/Cf = 0.6 V against the 0.55 V that
the datasheet allows, and it was still slewing at edge 11. The earlier
model settled at once and hid the case.

## 2 Fix

The sensor steps are 6.0, 7.25, 6.5 and 7.0 pF, so the largest step at
CF = 2 is 0.54 V. The checks and their margin are unchanged. The bench
then gave 0 failures in 10595 checks (`make logic`, model and bench as
merged).
