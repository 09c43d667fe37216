# Start-up seeds lost on flip-flop ports

## Failure
The start-up bench seeded the slave of every counter flip-flop through v(xcount.xfront.xg0.q) and
v(xcount.xfront.xg0.qb) (and the same under xcount.xg2 to xcount.xg5). A trial deck showed that ngspice
answers such a line with "IC on non-existent node, ignored" and runs on, so no slave was ever seeded and the
cases with master and slave disagreeing were never simulated. The masters were seeded, but their inner
names would also have vanished once the front was extracted.

## Cause
Q and QB are ports of the flip-flop, and ngspice knows a port only by the net it is connected to, here the
counter's outputs g<k> and gb<k>. A drawn front is extracted flat, so xg0.master would become another name.

## Fix
The flip-flops bring their inner nets out as ports, named g<k>_master and so on in the front and in
filca_counter, where the wire estimates of G2 to G5 now sit. filca/nodes.py gives every seed node (the
master pair by those names, Q and QB as g<k> and gb<k>), and benches/startup.py takes its seeds from it. The
same names are nets of the schematic and of the extracted front (tests/test_nodes.py), and a trial deck with
every seed gave no warning on either. filca/deck.py now stops a bench whose log reports a seed on a missing
node. The start-up figures in the results table were taken with the slaves unseeded and have not been rerun.
