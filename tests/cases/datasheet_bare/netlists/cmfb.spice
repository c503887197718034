* stands for the extracted cmfb leaf in the datasheet tests
