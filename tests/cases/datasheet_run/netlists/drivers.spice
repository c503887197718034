* stands for the extracted drivers leaf in the datasheet tests
