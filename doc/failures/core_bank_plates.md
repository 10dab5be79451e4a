# vddpa bank top plates left open

In the first tiling of the 33 units of the vddpa bank the metal4 column that joins the top plates ran only to the lowest unit of each column, because the rows are counted downward from the top of the bank. LVS counted 30 MIM capacitors in the layout against 5 in the schematic, with parallel ones merged, and 25 top plates on nets of their own. Each column now runs from the vddpa bar below the bank to the top row.
