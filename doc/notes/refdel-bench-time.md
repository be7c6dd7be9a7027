# refdel: range bench too slow

The first range deck ran every code over two reference cycles with a 1 ps step and needed about
3.5 minutes a corner for refdel alone (PSP device evaluation takes nearly all the time). The
delays are now taken from the first reference edge only, 2.4 ns with a 2 ps step, and the supply
current from one extra run over a whole cycle at the largest code.
