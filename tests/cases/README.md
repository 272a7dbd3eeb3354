# Test cases

Every file here is written by hand for the tests that read it. None is generated or taken from a simulation.

| file | read by | contents |
|---|---|---|
| logic.json | the logic bench and its tests | the controller's shortened parameters, the plant's seed and the list of cocotb cases |
| logic_results.xml | test_logic.py | a cocotb results file of three cases with one failure |
| logic_garbled.xml | test_logic.py | a results file cut off inside a test case, which must fail |
| logic_reset.log | test_logic.py | the reset test's closing lines with three unknown outputs |
| noise_held_state.raw | test_noise.py | an ngspice noise file of three frequencies with round densities, in the ASCII raw format, for the reader and the device split |
