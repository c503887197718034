* stands for the extracted dac leaf in the datasheet tests
