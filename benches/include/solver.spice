* Solver of the benches that solve operating points of the whole channel or pair. The first
* plain Newton attempt never converges there and gmin stepping follows anyway, so it is
* skipped, and KLU factors each step faster than Sparse (doc/records.md, "Operating points
* seeded from the first"). KLU breaks .noise and refuses a .nodeset on a node that only
* sources drive, so the noise bench does not include this.
.option klu noopiter
