* stands for the extracted ota leaf in the datasheet tests
