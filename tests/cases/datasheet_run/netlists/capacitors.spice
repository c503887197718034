* stands for the extracted capacitors leaf in the datasheet tests
