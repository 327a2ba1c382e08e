# Review probes
