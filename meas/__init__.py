"""Measurements that the Leemix benches run on ngspice's output."""
