Header: middle headers hold more gate charge than the ends
==========================================================

Once the dump node had been set for the step from header 7 to 1 (0.4 fC at ss and 125 C), a run that held vbp from a source and walked every header from 7 down to 1 showed that the gate charge is not the same at the other codes. At headers 4 to 6 most segments are on vring, which sits 40 to 180 mV below the top header's rail, and in triode their gate charge follows the drain. Few segments are dumped there, so the dump node cannot make up for it. The largest difference, between headers 5 and 1, was 9.7 fC, and with the filter of that time (a 25 kohm resistor, about 0.53 us with the bias diode) the step from 5 to 1 was 0.076% off its settled value 0.5 us later, against 0.009% for 7 to 1.

Fix. The filter resistor was cut to about 4 kohm, so the time constant is set mostly by the bias diode and falls to 0.30 us at ss and 125 C, and the step from 5 to 1 reads 0.039%. The hdrstep bench now walks every header with vbp held, takes the pair of headers whose charges differ most, and steps that pair in both directions beside 7 and 1, so the row reads the worst pair at every corner rather than the pair 7 and 1 alone.
