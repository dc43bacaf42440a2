# Count off by one after a reset released with the clock high

At power-up the gate synchroniser has no state yet, so the first 1 GHz pulse passed the clock gate although gate was high, and rstb was released while that pulse held the first TSPC clock high. The stage then evaluated at the release and counted one edge too many, so every decoded count read one high (benches/divider.py --count, ss). The cell's rule is now stated beside it: rstb must be released while ck is low, which the chain guarantees once gate has been high for three 1 GHz cycles. The count bench releases reset at 3.5 ns, after the synchroniser has flushed.
