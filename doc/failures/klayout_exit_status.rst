Exit status of the layout script
================================

The layout script stopped with ``sys.exit("a measured rule failed")`` when one of its own figures broke a rule. A trial in which every isolation ring was tied to VSS printed "tied to VSS" and the failure message was expected, but ``klayout -zz -r`` ended with status 0 and printed nothing more, so make went on. KLayout's Python ends with status 0 when ``sys.exit`` gets a string, and it drops the string. ``sys.exit(1)`` does give status 1.

Every stop in the script now goes through one function that prints the reason on stderr and calls ``sys.exit(1)``. The same trial then ended ``make layout`` with status 1.
