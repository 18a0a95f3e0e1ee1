* Simulator options of every LNA bench
* Step gmin from the first iteration of every operating point. A direct
* Newton solve of the block can land far outside the supplies, where the body
* of a res_xhigh_po turns into a negative resistance.
.options noopiter
