# Drawn cells' sign-offs run one at a time

`make signoff` ran the drawn cells' configurations beside each other and beside the channel's.
In the clean-clone CI run of 481b770 the op-amp's layout fault was not judged: its build (`make
gds` in the fault's copy) stopped in KLayout with "No such file or directory:
'/tmp/SVaricap_code_pre.py'", raised in the kit's sg13g2_pycell_lib when KLayout loaded it. The
library writes that fixed file in /tmp and reads it back while it loads, and the comparator's
and the OTA's fault builds were loading it at the same time. The earlier runs had passed only
because the builds happened not to overlap.

The configurations now run one after another, as the tool notes ask for the kit's PCells. The
channel's configuration runs no KLayout. It has followed the others since. That costs about two
minutes of wall time.
