# Well ties of tall PMOS rows

The first drawing tied each NWell with one ntap strip below its row. The kit's DRC in `signoff run signoff/output_stage.toml` reported 14 places of LU.a on the EA_N pair, whose fingers are 30 µm tall, so their upper ends lay more than 20 µm from the tie. Rows taller than 16 µm now get a second strip above the gate straps, joined to the lower one by the row's tie stub.
