# ==============================================================================
# __init__.py  behavioural model of the nagcalsar ADC
# ==============================================================================
"""Behavioural model of the converter, fed by parameters measured on its blocks.

    python3 -m model.run PARAMS.json     figures at one corner
    python3 -m model.long PARAMS.json    long spectrum and DNL over more draws
"""
