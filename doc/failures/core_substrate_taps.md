# Decoupling banks too far from a substrate tap

The vdd decoupling banks were first drawn as one generated device each, with all rows of fingers inside a single guard ring (four rows of 50 fingers for the short-channel bank, three rows of 30 for the long-channel bank). Magic's full rules then reported 81 violations of LU.2, because the diffusion of the inner rows lay about 16.6 um from the ring, over the 15 um limit. Each row is now drawn as its own device in its own ring, and neighbouring rows share the ring between them, so no diffusion is more than about 6 um from a tap. LVS merges the rows back into the schematic's devices.
