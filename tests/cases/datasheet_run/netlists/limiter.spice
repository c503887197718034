* stands for the extracted limiter leaf in the datasheet tests
