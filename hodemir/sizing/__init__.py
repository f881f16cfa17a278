# Sizing of the blocks
