Layout script failing when two runs overlap
===========================================

In a clean-clone CI run of commit 414fe8c, ``signoff run signoff/ganta_core.toml`` ended in error on the rings_on_vss fault: its clean run of ``make layout`` stopped in the kit's PCell library with "No such file or directory: /tmp/via_stack_code_pre.py". The library preprocesses each PCell module into the temporary directory under a fixed name, imports it and deletes it, so a second klayout run that starts at the same moment (signoff runs the two layout faults and their clean runs side by side) can find the file deleted under it.

``make layout`` now gives each klayout run a temporary directory of its own through TMPDIR and removes it afterwards. The kit itself is not changed.
Four klayout runs of the layout script started at once failed once without the private directory (the same error) and never with it.
