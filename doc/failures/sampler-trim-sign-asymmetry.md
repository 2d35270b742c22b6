# Trim range differed between the two signs

At ff_cold code +31 reached 79.7 mV while code -31 reached -83.1 mV, although the cell is symmetric. The switches of the DP side took their sign from a one-fin inverter on TRIM5, while those of the DN side took TRIM5 from the pin, which the bench drove from a stiff source. Kickback from the large bottom-plate switches moved the weak inverter output during a decision and softened the DP side. We now buffer the sign inside the cell in both polarities and decouple both lines with 4 fF, so the two sides see the same driver whatever drives the pin. The two ranges then agreed to 0.03 mV (76.29 and -76.26 mV at ff_cold, schematic).
