# Split device near saturation at fast_cold

Once the cells biased their own cascodes, nothing loaded vb1 and vb2 of the divider in kobra_bias, and vbs rose from about 2.0 V to 2.15 V at fast_cold. QS1 of the replica split then sat at 0.48 V of Vce, with its collector on the iref node at 1.80 V and its emitter at 1.32 V (operating point of the swing bench, fast_cold, schematic).

We shortened RD4 from 15.2 um to 13.21 um, which sets vbs to 1.93 V at typ, 2.02 V at fast_cold and 1.83 V at slow_hot and slow_cold. QS1 now has 0.61 V at fast_cold and 0.94 V at slow_cold, and the replica QREF keeps 0.68 V or more (operating point of the sp bench at the four corners, schematic). vb1 and vb2 still leave the block for the benches that load them, but the cells no longer use them.
