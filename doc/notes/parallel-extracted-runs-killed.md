# Parallel extracted runs were killed

Ten `signoff sim` commands started at once on the extracted core (each with up to four ngspice runs) ended with some runs at "ngspice: exit code -9", which signoff reports as rows not measured. The machine has 24 GiB, and the kernel log shows the out-of-memory killer ending ngspice runs of the extracted core that held 882 MB each. The runs themselves were sound: each one passed when started again with two commands at a time.

Start at most two or three regulator or loop commands on the extracted core together, or one command with `-j 8`.
