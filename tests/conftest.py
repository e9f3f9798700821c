def pytest_configure(config):
    config.addinivalue_line("markers", "extracted: needs the extracted netlists and bench figures of a signoff run; make signoff runs these")
    config.addinivalue_line("markers", "routed: needs the routed block that make block writes; make block runs these")
