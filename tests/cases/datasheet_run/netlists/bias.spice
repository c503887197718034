* stands for the extracted bias leaf in the datasheet tests
