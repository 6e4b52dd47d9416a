# MIM plates of the Miller capacitors

The first drawing placed each Miller capacitor as one cmim of 113 and 80 µm a side and left its top plate through a TopMetal1 tab. The kit's deck refused it three ways: each plate was above the 5625 µm² limit of one MIM device (MIM.g), and each tab left a TopMetal1 edge and notch within 0.6 and 1.64 µm of the MIM (MIM.e, TM1.b). Magic's extraction also left both top plates open, since it reads no TopMetal1 within 0.6 µm inside the MIM edge, outside the region it builds from the Vmim cuts, so a tab from the side never reaches the plate.

The schematic now holds EA_N's capacitor as three plates of 65.2 µm and EA_P's as two of 56.6 µm, within 0.2% of the former areas. Each top plate is reached from above by a 6 by 6 TopVia2 array and a TopMetal2 strip that lands on a TopMetal1 pad beside the group, and a TopVia1 array takes it down to Metal5. The arrays are large because Magic's input rules grow and shrink these cuts before it keeps them. The drawn core then passes the kit's DRC and LVS (`signoff run signoff/output_stage.toml`).
