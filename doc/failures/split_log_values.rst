Values split in the ngspice logs
================================

The model bench reads each block's figures from values that its decks echo after every operating point. In the first run at tt the value rep24 was missing from the DAC deck's log, which held "rep2", then a dozen notes on dynamic gmin stepping, then "4 = -2.17175E-05". ngspice writes its notes to stderr unbuffered and echoes to stdout through a buffer, and the benches sent both to one file, so a note landed inside a line. Any bench that echoes a figure after a note could have lost or garbled it; the checks on missing values caught this case.

The benches now run ngspice through one function that line-buffers its stdout (stdbuf -oL), and the core and model benches use it too. The DAC deck, then at every code (288 values), gave all of them.
