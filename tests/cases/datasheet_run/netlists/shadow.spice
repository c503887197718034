* stands for the extracted shadow leaf in the datasheet tests
