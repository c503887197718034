* stands for the dac schematic in the datasheet tests
