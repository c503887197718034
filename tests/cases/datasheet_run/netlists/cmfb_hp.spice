* stands for the extracted cmfb_hp leaf in the datasheet tests
