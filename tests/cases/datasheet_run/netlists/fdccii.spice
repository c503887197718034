* stands for the extracted fdccii leaf in the datasheet tests
